* stress_deck -- two inverter stages and a thick switch, every node driven
* ---------------------------------------------------------------------------
* stress_deck.sp -- known terminal voltages for the stress measurement
* ---------------------------------------------------------------------------
* The kit's devices are stood in for by resistors, so the deck runs without
* the kit. Every node is a source, so each pair's largest magnitude is set by
* the waveforms: out is kicked to 2.3 V at 1.5 ns while mid is at 0 V, which
* gives 2.3 V across gate and drain of both devices of stage b and 2.3 V
* from drain to source of its NMOS; the thick switch sees 4.5 V.

.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 nf=1
rchannel d s 1meg
rgate    g b 1meg
.ends
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1 ad=0 nf=1
rchannel d s 1meg
rgate    g b 1meg
.ends
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1 ad=0 nf=1
rchannel d s 1meg
rgate    g b 1meg
.ends
.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
rbody r0 r1 10k
.ends

.subckt stage in out source vdd vss
xmp  out in vdd    vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15
+    ad='int((nf+1)/2) * W/nf * 0.29' nf=1
xmn  out in source vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ; inline comment
xres out vss vss sky130_fd_pr__res_high_po w=0.35 l=2
.ends

xa   in  mid  0    vdd 0 stage
xb   mid out  kick vdd 0 stage
xsw  hv  out  0    0     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5

vdd  vdd  0  1.8
vin  in   0  pwl(0 0   1n 1.8 2n 1.8   3n 0)
vmid mid  0  pwl(0 1.8 1n 0   2n 0     3n 1.8)
vout out  0  pwl(0 0   1n 0   1.5n 2.3 2n 1.8 3n 0)
vkik kick 0  0
vhv  hv   0  pwl(0 0   1n 4.5 3n 4.5)

.tran 10p 3n
.end
