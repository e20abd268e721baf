v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------} -400 -1000 0 0 0.3 0.3 {}
T {pump_core.sch -- two-phase VBB charge pump with switched wells} -400 -970 0 0 0.3 0.3 {}
T {----------------------------------------------------------------} -400 -940 0 0 0.3 0.3 {}
C {ipin.sym} -400 -860 0 0 {name=p1 lab=clk1}
C {ipin.sym} -400 -820 0 0 {name=p2 lab=clk2}
C {ipin.sym} -400 -780 0 0 {name=p3 lab=clk3}
C {ipin.sym} -400 -740 0 0 {name=p4 lab=clk4}
C {iopin.sym} -400 -700 0 0 {name=p5 lab=vbb}
C {iopin.sym} -400 -660 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -620 0 0 {name=p7 lab=vss}
T {Half A: pump and gate capacitors, switches, well followers} -20 -680 0 0 0.3 0.3 {}
T {Half B: mirror of half A} 880 -680 0 0 0.3 0.3 {}
T {Follower bias: two stacks between vss and VBB} 1880 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -560 0 0 {name=C1 model=cap_mim_m3_1 W=14.0 L=14.0 MF=1 spiceprefix=X}
T {W=L 14u: 0.40 pF, gate swing 0.93 VDD} 60 -630 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -590 0 0 {name=l1 lab=gate_a}
C {lab_pin.sym} 0 -530 0 0 {name=l2 lab=clk1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -560 0 0 {name=C3 model=cap_mim_m3_1 W=44.6 L=44.6 MF=1 spiceprefix=X}
T {W=L 44.6u: 4.0 pF, 25 uA at ss 1.62 V} 480 -630 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -590 0 0 {name=l3 lab=pump_a}
C {lab_pin.sym} 420 -530 0 0 {name=l4 lab=clk3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -340 0 0 {name=MTA
L=0.5
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {W 10u: tau 3 ns into 4 pF at ss} 60 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -370 0 0 {name=l5 lab=pump_a}
C {lab_pin.sym} -20 -340 0 0 {name=l6 lab=pump_b}
C {lab_pin.sym} 20 -310 0 0 {name=l7 lab=vbb}
C {lab_pin.sym} 20 -340 0 0 {name=l8 lab=pwell_a}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -340 0 0 {name=MPA
L=0.5
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {W 20u: full precharge in 30 ns at ss} 480 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 -370 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 400 -340 0 0 {name=l10 lab=gate_a}
C {lab_pin.sym} 440 -310 0 0 {name=l11 lab=pump_a}
C {lab_pin.sym} 440 -340 0 0 {name=l12 lab=nwell_a}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -120 0 0 {name=MXLA
L=0.5
W=32
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {W 32u: p-well tracks a 0.2 ns step 2 edge} 60 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -150 0 0 {name=l13 lab=pump_a}
C {lab_pin.sym} -20 -120 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 20 -90 0 0 {name=l15 lab=pwell_a}
C {lab_pin.sym} 20 -120 0 0 {name=l16 lab=pwell_a}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 -120 0 0 {name=MXHA
L=0.5
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {W 16u: pulls p-well back to VBB at step 7} 480 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 -150 0 0 {name=l17 lab=vbb}
C {lab_pin.sym} 400 -120 0 0 {name=l18 lab=pump_a}
C {lab_pin.sym} 440 -90 0 0 {name=l19 lab=pwell_a}
C {lab_pin.sym} 440 -120 0 0 {name=l20 lab=pwell_a}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 100 0 0 {name=MWHA
L=0.5
W=32
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {W 32u: n-well tracks a 0.2 ns step 7 edge} 60 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 0 {name=l21 lab=nwell_a}
C {lab_pin.sym} -20 100 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 20 130 0 0 {name=l23 lab=pump_a}
C {lab_pin.sym} 20 100 0 0 {name=l24 lab=nwell_a}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 100 0 0 {name=MWLA
L=0.5
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {W 16u: pulls n-well back to vss at step 2} 480 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 70 0 0 {name=l25 lab=nwell_a}
C {lab_pin.sym} 400 100 0 0 {name=l26 lab=pump_a}
C {lab_pin.sym} 440 130 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 440 100 0 0 {name=l28 lab=nwell_a}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 320 0 0 {name=MCA
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {W 2u: restores gate top in 30 ns} 60 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 290 0 0 {name=l29 lab=vss}
C {lab_pin.sym} -20 320 0 0 {name=l30 lab=gate_b}
C {lab_pin.sym} 20 350 0 0 {name=l31 lab=gate_a}
C {lab_pin.sym} 20 320 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 320 0 0 {name=MSA
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {W 1u: start clamp, off in operation} 480 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 290 0 0 {name=l33 lab=gate_a}
C {lab_pin.sym} 400 320 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 440 350 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 440 320 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -560 0 0 {name=C2 model=cap_mim_m3_1 W=14.0 L=14.0 MF=1 spiceprefix=X}
T {W=L 14u: 0.40 pF, gate swing 0.93 VDD} 960 -630 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -590 0 0 {name=l37 lab=gate_b}
C {lab_pin.sym} 900 -530 0 0 {name=l38 lab=clk2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -560 0 0 {name=C4 model=cap_mim_m3_1 W=44.6 L=44.6 MF=1 spiceprefix=X}
T {W=L 44.6u: 4.0 pF, 25 uA at ss 1.62 V} 1380 -630 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -590 0 0 {name=l39 lab=pump_b}
C {lab_pin.sym} 1320 -530 0 0 {name=l40 lab=clk4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -340 0 0 {name=MTB
L=0.5
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {W 10u: tau 3 ns into 4 pF at ss} 960 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -370 0 0 {name=l41 lab=pump_b}
C {lab_pin.sym} 880 -340 0 0 {name=l42 lab=pump_a}
C {lab_pin.sym} 920 -310 0 0 {name=l43 lab=vbb}
C {lab_pin.sym} 920 -340 0 0 {name=l44 lab=pwell_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 -340 0 0 {name=MPB
L=0.5
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {W 20u: full precharge in 30 ns at ss} 1380 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 -370 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1300 -340 0 0 {name=l46 lab=gate_b}
C {lab_pin.sym} 1340 -310 0 0 {name=l47 lab=pump_b}
C {lab_pin.sym} 1340 -340 0 0 {name=l48 lab=nwell_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -120 0 0 {name=MXLB
L=0.5
W=32
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {W 32u: p-well tracks a 0.2 ns step 2 edge} 960 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -150 0 0 {name=l49 lab=pump_b}
C {lab_pin.sym} 880 -120 0 0 {name=l50 lab=nbias}
C {lab_pin.sym} 920 -90 0 0 {name=l51 lab=pwell_b}
C {lab_pin.sym} 920 -120 0 0 {name=l52 lab=pwell_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 -120 0 0 {name=MXHB
L=0.5
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {W 16u: pulls p-well back to VBB at step 7} 1380 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 -150 0 0 {name=l53 lab=vbb}
C {lab_pin.sym} 1300 -120 0 0 {name=l54 lab=pump_b}
C {lab_pin.sym} 1340 -90 0 0 {name=l55 lab=pwell_b}
C {lab_pin.sym} 1340 -120 0 0 {name=l56 lab=pwell_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 100 0 0 {name=MWHB
L=0.5
W=32
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {W 32u: n-well tracks a 0.2 ns step 7 edge} 960 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 70 0 0 {name=l57 lab=nwell_b}
C {lab_pin.sym} 880 100 0 0 {name=l58 lab=pbias}
C {lab_pin.sym} 920 130 0 0 {name=l59 lab=pump_b}
C {lab_pin.sym} 920 100 0 0 {name=l60 lab=nwell_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 100 0 0 {name=MWLB
L=0.5
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {W 16u: pulls n-well back to vss at step 2} 1380 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 70 0 0 {name=l61 lab=nwell_b}
C {lab_pin.sym} 1300 100 0 0 {name=l62 lab=pump_b}
C {lab_pin.sym} 1340 130 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1340 100 0 0 {name=l64 lab=nwell_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 320 0 0 {name=MCB
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {W 2u: restores gate top in 30 ns} 960 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 290 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 880 320 0 0 {name=l66 lab=gate_a}
C {lab_pin.sym} 920 350 0 0 {name=l67 lab=gate_b}
C {lab_pin.sym} 920 320 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 320 0 0 {name=MSB
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {W 1u: start clamp, off in operation} 1380 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 290 0 0 {name=l69 lab=gate_b}
C {lab_pin.sym} 1300 320 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1340 350 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1340 320 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -560 0 0 {name=MBS
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {W 8u: strong top, nbias near VBB + 0.57 V at -1.0 V} 1960 -630 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 -590 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1880 -560 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1920 -530 0 0 {name=l75 lab=nbias}
C {lab_pin.sym} 1920 -560 0 0 {name=l76 lab=vbb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -340 0 0 {name=MBN
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {L 8u: weak diode, takes most of VBB} 1960 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 -370 0 0 {name=l77 lab=nbias}
C {lab_pin.sym} 1880 -340 0 0 {name=l78 lab=nbias}
C {lab_pin.sym} 1920 -310 0 0 {name=l79 lab=vbb}
C {lab_pin.sym} 1920 -340 0 0 {name=l80 lab=vbb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -340 0 0 {name=CNB model=cap_mim_m3_1 W=10.0 L=10.0 MF=1 spiceprefix=X}
T {W=L 10u: 0.2 pF, nbias rides on VBB} 2360 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 -370 0 0 {name=l81 lab=nbias}
C {lab_pin.sym} 2300 -310 0 0 {name=l82 lab=vbb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 100 0 0 {name=MBP
L=0.5
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {W 16u: pbias near -0.65 V at the -1.0 V range} 1960 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 70 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1880 100 0 0 {name=l84 lab=pbias}
C {lab_pin.sym} 1920 130 0 0 {name=l85 lab=pbias}
C {lab_pin.sym} 1920 100 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 320 0 0 {name=MBM
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {W 1u: sink set by nbias, pbias near VBB at -0.5 V} 1960 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 290 0 0 {name=l87 lab=pbias}
C {lab_pin.sym} 1880 320 0 0 {name=l88 lab=nbias}
C {lab_pin.sym} 1920 350 0 0 {name=l89 lab=vbb}
C {lab_pin.sym} 1920 320 0 0 {name=l90 lab=vbb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 100 0 0 {name=CPB model=cap_mim_m3_1 W=10.0 L=10.0 MF=1 spiceprefix=X}
T {W=L 10u: 0.2 pF, absorbs gate kicks} 2360 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 70 0 0 {name=l91 lab=pbias}
C {lab_pin.sym} 2300 130 0 0 {name=l92 lab=vss}
