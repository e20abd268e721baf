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
C {ipin.sym} -400 -620 0 0 {name=p7 lab=clk7}
C {ipin.sym} -400 -580 0 0 {name=p8 lab=clk8}
C {iopin.sym} -400 -540 0 0 {name=p9 lab=vbb}
C {iopin.sym} -400 -500 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -460 0 0 {name=p11 lab=vss}
C {iopin.sym} -400 -420 0 0 {name=p12 lab=pwell_a}
C {iopin.sym} -400 -380 0 0 {name=p13 lab=pwell_b}
C {iopin.sym} -400 -340 0 0 {name=p14 lab=nwell_a}
C {iopin.sym} -400 -300 0 0 {name=p15 lab=nwell_b}
T {Half A: capacitors, switches, well followers} -20 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -560 0 0 {name=C1A model=cap_mim_m3_1 W=14.0 L=14.0 MF=1 spiceprefix=X}
T {W=L 14u: 0.40 pF, gate swing 0.93 VDD} 60 -630 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -590 0 0 {name=l1 lab=gate_a}
C {lab_pin.sym} 0 -530 0 0 {name=l2 lab=clk1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -560 0 0 {name=C3A model=cap_mim_m3_1 W=44.6 L=44.6 MF=1 spiceprefix=X}
T {W=L 44.6u: 4.0 pF, 25 uA at ss 1.62 V} 480 -630 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -590 0 0 {name=l3 lab=pump_a}
C {lab_pin.sym} 420 -530 0 0 {name=l4 lab=clk3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -780 0 0 {name=C7A model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
T {W=L 12u: 0.29 pF, follower gate swing 0.85 VDD} 480 -850 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -810 0 0 {name=l7 lab=wg_a}
C {lab_pin.sym} 420 -750 0 0 {name=l8 lab=clk7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 560 0 0 {name=CKA model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
T {W=L 4.5u: p-well starts with its pump node} 60 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 530 0 0 {name=l9 lab=pwell_a}
C {lab_pin.sym} 0 590 0 0 {name=l10 lab=pump_a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 560 0 0 {name=CNA model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
T {W=L 8.5u: n-well starts with its pump node} 480 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 530 0 0 {name=l11 lab=nwell_a}
C {lab_pin.sym} 420 590 0 0 {name=l12 lab=pump_a}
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
C {lab_pin.sym} 20 -370 0 0 {name=l13 lab=pump_a}
C {lab_pin.sym} -20 -340 0 0 {name=l14 lab=pump_b}
C {lab_pin.sym} 20 -310 0 0 {name=l15 lab=vbb}
C {lab_pin.sym} 20 -340 0 0 {name=l16 lab=pwell_a}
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
C {lab_pin.sym} 440 -370 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 400 -340 0 0 {name=l18 lab=gate_a}
C {lab_pin.sym} 440 -310 0 0 {name=l19 lab=pump_a}
C {lab_pin.sym} 440 -340 0 0 {name=l20 lab=nwell_a}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -120 0 0 {name=MXLA
L=0.35
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {LVT W 24u: on once pump_a is below vbb} 60 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -150 0 0 {name=l21 lab=pump_a}
C {lab_pin.sym} -20 -120 0 0 {name=l22 lab=vbb}
C {lab_pin.sym} 20 -90 0 0 {name=l23 lab=pwell_a}
C {lab_pin.sym} 20 -120 0 0 {name=l24 lab=pwell_a}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -120 0 0 {name=MXHA
L=0.35
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {LVT W 16u: on once the pump node is above vbb} 480 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 -150 0 0 {name=l25 lab=vbb}
C {lab_pin.sym} 400 -120 0 0 {name=l26 lab=pump_a}
C {lab_pin.sym} 440 -90 0 0 {name=l27 lab=pwell_a}
C {lab_pin.sym} 440 -120 0 0 {name=l28 lab=pwell_a}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 100 0 0 {name=MWHA
L=0.5
W=36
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
T {W 36u: n-well follows the rising pump edge} 60 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 0 {name=l29 lab=nwell_a}
C {lab_pin.sym} -20 100 0 0 {name=l30 lab=wg_a}
C {lab_pin.sym} 20 130 0 0 {name=l31 lab=pump_a}
C {lab_pin.sym} 20 100 0 0 {name=l32 lab=nwell_a}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 100 0 0 {name=MWLA
L=0.35
W=48
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {LVT W 48u: on once the pump node is below vss} 480 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 70 0 0 {name=l33 lab=nwell_a}
C {lab_pin.sym} 400 100 0 0 {name=l34 lab=pump_a}
C {lab_pin.sym} 440 130 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 440 100 0 0 {name=l36 lab=nwell_a}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=MCA
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {LVT W 2u: restores gate top in 30 ns} 60 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 290 0 0 {name=l37 lab=vss}
C {lab_pin.sym} -20 320 0 0 {name=l38 lab=gate_b}
C {lab_pin.sym} 20 350 0 0 {name=l39 lab=gate_a}
C {lab_pin.sym} 20 320 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 320 0 0 {name=MSA
L=0.35
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {LVT W 1u: holds gate near vss while vdd ramps} 480 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 290 0 0 {name=l41 lab=gate_a}
C {lab_pin.sym} 400 320 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 440 350 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 440 320 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 760 0 0 {name=MGA
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {LVT W 2u: clamps wg top at 0 V} 480 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 730 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 400 760 0 0 {name=l50 lab=wg_b}
C {lab_pin.sym} 440 790 0 0 {name=l51 lab=wg_a}
C {lab_pin.sym} 440 760 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 980 0 0 {name=MSWA
L=0.35
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {LVT W 1u: holds wg near vss while vdd ramps} 60 910 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 950 0 0 {name=l105 lab=wg_a}
C {lab_pin.sym} -20 980 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 20 1010 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 20 980 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 980 0 0 {name=MSWB
L=0.35
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {LVT W 1u: holds wg near vss while vdd ramps} 960 910 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 950 0 0 {name=l109 lab=wg_b}
C {lab_pin.sym} 880 980 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 920 1010 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 920 980 0 0 {name=l112 lab=vss}
T {Half B: mirror of half A} 880 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -560 0 0 {name=C1B model=cap_mim_m3_1 W=14.0 L=14.0 MF=1 spiceprefix=X}
T {W=L 14u: 0.40 pF, gate swing 0.93 VDD} 960 -630 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -590 0 0 {name=l53 lab=gate_b}
C {lab_pin.sym} 900 -530 0 0 {name=l54 lab=clk2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -560 0 0 {name=C3B model=cap_mim_m3_1 W=44.6 L=44.6 MF=1 spiceprefix=X}
T {W=L 44.6u: 4.0 pF, 25 uA at ss 1.62 V} 1380 -630 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -590 0 0 {name=l55 lab=pump_b}
C {lab_pin.sym} 1320 -530 0 0 {name=l56 lab=clk4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -780 0 0 {name=C7B model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
T {W=L 12u: 0.29 pF, follower gate swing 0.85 VDD} 1380 -850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -810 0 0 {name=l59 lab=wg_b}
C {lab_pin.sym} 1320 -750 0 0 {name=l60 lab=clk8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 560 0 0 {name=CKB model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
T {W=L 4.5u: p-well starts with its pump node} 960 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 530 0 0 {name=l61 lab=pwell_b}
C {lab_pin.sym} 900 590 0 0 {name=l62 lab=pump_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 560 0 0 {name=CNB model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
T {W=L 8.5u: n-well starts with its pump node} 1380 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 530 0 0 {name=l63 lab=nwell_b}
C {lab_pin.sym} 1320 590 0 0 {name=l64 lab=pump_b}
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
C {lab_pin.sym} 920 -370 0 0 {name=l65 lab=pump_b}
C {lab_pin.sym} 880 -340 0 0 {name=l66 lab=pump_a}
C {lab_pin.sym} 920 -310 0 0 {name=l67 lab=vbb}
C {lab_pin.sym} 920 -340 0 0 {name=l68 lab=pwell_b}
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
C {lab_pin.sym} 1340 -370 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1300 -340 0 0 {name=l70 lab=gate_b}
C {lab_pin.sym} 1340 -310 0 0 {name=l71 lab=pump_b}
C {lab_pin.sym} 1340 -340 0 0 {name=l72 lab=nwell_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -120 0 0 {name=MXLB
L=0.35
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {LVT W 24u: on once pump_b is below vbb} 960 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -150 0 0 {name=l73 lab=pump_b}
C {lab_pin.sym} 880 -120 0 0 {name=l74 lab=vbb}
C {lab_pin.sym} 920 -90 0 0 {name=l75 lab=pwell_b}
C {lab_pin.sym} 920 -120 0 0 {name=l76 lab=pwell_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 -120 0 0 {name=MXHB
L=0.35
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {LVT W 16u: on once the pump node is above vbb} 1380 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 -150 0 0 {name=l77 lab=vbb}
C {lab_pin.sym} 1300 -120 0 0 {name=l78 lab=pump_b}
C {lab_pin.sym} 1340 -90 0 0 {name=l79 lab=pwell_b}
C {lab_pin.sym} 1340 -120 0 0 {name=l80 lab=pwell_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 100 0 0 {name=MWHB
L=0.5
W=36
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
T {W 36u: n-well follows the rising pump edge} 960 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 70 0 0 {name=l81 lab=nwell_b}
C {lab_pin.sym} 880 100 0 0 {name=l82 lab=wg_b}
C {lab_pin.sym} 920 130 0 0 {name=l83 lab=pump_b}
C {lab_pin.sym} 920 100 0 0 {name=l84 lab=nwell_b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 100 0 0 {name=MWLB
L=0.35
W=48
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {LVT W 48u: on once the pump node is below vss} 1380 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 70 0 0 {name=l85 lab=nwell_b}
C {lab_pin.sym} 1300 100 0 0 {name=l86 lab=pump_b}
C {lab_pin.sym} 1340 130 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1340 100 0 0 {name=l88 lab=nwell_b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 320 0 0 {name=MCB
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {LVT W 2u: restores gate top in 30 ns} 960 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 290 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 880 320 0 0 {name=l90 lab=gate_a}
C {lab_pin.sym} 920 350 0 0 {name=l91 lab=gate_b}
C {lab_pin.sym} 920 320 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 320 0 0 {name=MSB
L=0.35
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {LVT W 1u: holds gate near vss while vdd ramps} 1380 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 290 0 0 {name=l93 lab=gate_b}
C {lab_pin.sym} 1300 320 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1340 350 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1340 320 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 760 0 0 {name=MGB
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {LVT W 2u: clamps wg top at 0 V} 1380 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 730 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1300 760 0 0 {name=l102 lab=wg_a}
C {lab_pin.sym} 1340 790 0 0 {name=l103 lab=wg_b}
C {lab_pin.sym} 1340 760 0 0 {name=l104 lab=vss}
T {The p-well pair needs no clock. Its gates pass 1.8 V in the start-up from the supply ramp.} -400 -180 0 0 0.2 0.2 {}
T {wg is high while its pump node is low and falls as the node rises.} -400 -160 0 0 0.2 0.2 {}
