v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
T {gap_delay.sch -- gap and precharge delays of the phase chain} -400 -530 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -420 0 0 {name=p1 lab=in}
C {opin.sym} -400 -390 0 0 {name=p2 lab=p1}
C {opin.sym} -400 -360 0 0 {name=p3 lab=p1_b}
C {opin.sym} -400 -330 0 0 {name=p4 lab=p2}
C {opin.sym} -400 -300 0 0 {name=p5 lab=p2_b}
C {opin.sym} -400 -270 0 0 {name=p6 lab=p3}
C {opin.sym} -400 -240 0 0 {name=p7 lab=p3_b}
C {iopin.sym} -400 -210 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p9 lab=vss}
T {Gap after steps 3, 7} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -380 0 0 {name=MPSRC1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {Wp 1u: equal rise and fall delay} 40 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -260 0 0 {name=MNSRC1
L=0.6
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {Ln 0.6u: Ron offsets RC over corners} 40 -280 0 0 0.2 0.2 {}
N -20 -380 -20 -320 {lab=in}
N -20 -320 -20 -260 {lab=in}
N -60 -320 -20 -320 {lab=in}
C {lab_pin.sym} -60 -320 0 0 {name=l1 sig_type=std_logic lab=in}
N 20 -350 20 -320 {lab=src1}
N 20 -320 20 -290 {lab=src1}
N 20 -320 60 -320 {lab=src1}
C {lab_pin.sym} 60 -320 0 1 {name=l2 sig_type=std_logic lab=src1}
N 20 -410 40 -410 {lab=vdd}
C {lab_pin.sym} 40 -410 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 20 -380 40 -380 {lab=vdd}
C {lab_pin.sym} 40 -380 0 1 {name=l4 sig_type=std_logic lab=vdd}
N 20 -230 40 -230 {lab=vss}
C {lab_pin.sym} 40 -230 0 1 {name=l5 sig_type=std_logic lab=vss}
N 20 -260 40 -260 {lab=vss}
C {lab_pin.sym} 40 -260 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 350 -320 0 0 {name=R1
W=0.35
L=36
model=res_high_po
spiceprefix=X
mult=1}
N 350 -350 350 -380 {lab=src1}
C {lab_pin.sym} 350 -380 0 1 {name=l7 sig_type=std_logic lab=src1}
N 350 -290 350 -260 {lab=d1}
C {lab_pin.sym} 350 -260 0 1 {name=l8 sig_type=std_logic lab=d1}
N 330 -320 310 -320 {lab=vss}
C {lab_pin.sym} 310 -320 0 0 {name=l9 sig_type=std_logic lab=vss}
T {L 36u: gap after steps 3, 7} 380 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -320 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 600 -350 600 -380 {lab=d1}
C {lab_pin.sym} 600 -380 0 1 {name=l10 sig_type=std_logic lab=d1}
N 600 -290 600 -260 {lab=vss}
C {lab_pin.sym} 600 -260 0 1 {name=l11 sig_type=std_logic lab=vss}
T {7x7u: RC of the gap} 630 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -380 0 0 {name=MPTAP1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {Wp 2Wn: trip near vdd/2} 940 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -260 0 0 {name=MNTAP1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {Wp 2Wn: trip near vdd/2} 940 -280 0 0 0.2 0.2 {}
N 880 -380 880 -320 {lab=d1}
N 880 -320 880 -260 {lab=d1}
N 840 -320 880 -320 {lab=d1}
C {lab_pin.sym} 840 -320 0 0 {name=l12 sig_type=std_logic lab=d1}
N 920 -350 920 -320 {lab=p1}
N 920 -320 920 -290 {lab=p1}
N 920 -320 960 -320 {lab=p1}
C {lab_pin.sym} 960 -320 0 1 {name=l13 sig_type=std_logic lab=p1}
N 920 -410 940 -410 {lab=vdd}
C {lab_pin.sym} 940 -410 0 1 {name=l14 sig_type=std_logic lab=vdd}
N 920 -380 940 -380 {lab=vdd}
C {lab_pin.sym} 940 -380 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 920 -230 940 -230 {lab=vss}
C {lab_pin.sym} 940 -230 0 1 {name=l16 sig_type=std_logic lab=vss}
N 920 -260 940 -260 {lab=vss}
C {lab_pin.sym} 940 -260 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -380 0 0 {name=MPCMP1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {min: complement tap} 1240 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -260 0 0 {name=MNCMP1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {min: complement tap} 1240 -280 0 0 0.2 0.2 {}
N 1180 -380 1180 -320 {lab=p1}
N 1180 -320 1180 -260 {lab=p1}
N 1140 -320 1180 -320 {lab=p1}
C {lab_pin.sym} 1140 -320 0 0 {name=l18 sig_type=std_logic lab=p1}
N 1220 -350 1220 -320 {lab=p1_b}
N 1220 -320 1220 -290 {lab=p1_b}
N 1220 -320 1260 -320 {lab=p1_b}
C {lab_pin.sym} 1260 -320 0 1 {name=l19 sig_type=std_logic lab=p1_b}
N 1220 -410 1240 -410 {lab=vdd}
C {lab_pin.sym} 1240 -410 0 1 {name=l20 sig_type=std_logic lab=vdd}
N 1220 -380 1240 -380 {lab=vdd}
C {lab_pin.sym} 1240 -380 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 1220 -230 1240 -230 {lab=vss}
C {lab_pin.sym} 1240 -230 0 1 {name=l22 sig_type=std_logic lab=vss}
N 1220 -260 1240 -260 {lab=vss}
C {lab_pin.sym} 1240 -260 0 1 {name=l23 sig_type=std_logic lab=vss}
T {Precharge, steps 4 to 5} 0 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MPSRC2
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {W 0.84u, min L: R2 and C2 set Tpre} 40 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MNSRC2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {min L: R2 and C2 set Tpre} 40 220 0 0 0.2 0.2 {}
N -20 120 -20 180 {lab=p1}
N -20 180 -20 240 {lab=p1}
N -60 180 -20 180 {lab=p1}
C {lab_pin.sym} -60 180 0 0 {name=l24 sig_type=std_logic lab=p1}
N 20 150 20 180 {lab=src2}
N 20 180 20 210 {lab=src2}
N 20 180 60 180 {lab=src2}
C {lab_pin.sym} 60 180 0 1 {name=l25 sig_type=std_logic lab=src2}
N 20 90 40 90 {lab=vdd}
C {lab_pin.sym} 40 90 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 20 120 40 120 {lab=vdd}
C {lab_pin.sym} 40 120 0 1 {name=l27 sig_type=std_logic lab=vdd}
N 20 270 40 270 {lab=vss}
C {lab_pin.sym} 40 270 0 1 {name=l28 sig_type=std_logic lab=vss}
N 20 240 40 240 {lab=vss}
C {lab_pin.sym} 40 240 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 350 180 0 0 {name=R2
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
N 350 150 350 120 {lab=src2}
C {lab_pin.sym} 350 120 0 1 {name=l30 sig_type=std_logic lab=src2}
N 350 210 350 240 {lab=d2}
C {lab_pin.sym} 350 240 0 1 {name=l31 sig_type=std_logic lab=d2}
N 330 180 310 180 {lab=vss}
C {lab_pin.sym} 310 180 0 0 {name=l32 sig_type=std_logic lab=vss}
T {L 60u: Tpre 22 to 28 ns} 380 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 180 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N 600 150 600 120 {lab=d2}
C {lab_pin.sym} 600 120 0 1 {name=l33 sig_type=std_logic lab=d2}
N 600 210 600 240 {lab=vss}
C {lab_pin.sym} 600 240 0 1 {name=l34 sig_type=std_logic lab=vss}
T {16x16u: Tpre with R2} 630 160 0 0 0.2 0.2 {}
T {Schmitt tap: sharp p2 from the slow ramp on d2} 880 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 60 0 0 {name=MPTAP2A
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {W 0.84u: drives the p2 loads} 940 40 0 0 0.2 0.2 {}
N 880 60 860 60 {lab=d2}
C {lab_pin.sym} 860 60 0 0 {name=l101 sig_type=std_logic lab=d2}
N 920 30 940 30 {lab=vdd}
C {lab_pin.sym} 940 30 0 1 {name=l102 sig_type=std_logic lab=vdd}
N 920 60 940 60 {lab=vdd}
C {lab_pin.sym} 940 60 0 1 {name=l103 sig_type=std_logic lab=vdd}
N 920 90 940 90 {lab=pm2}
C {lab_pin.sym} 940 90 0 1 {name=l104 sig_type=std_logic lab=pm2}
C {sky130_fd_pr/pfet_01v8.sym} 900 150 0 0 {name=MPTAP2B
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {W 0.84u: drives the p2 loads} 940 130 0 0 0.2 0.2 {}
N 880 150 860 150 {lab=d2}
C {lab_pin.sym} 860 150 0 0 {name=l105 sig_type=std_logic lab=d2}
N 920 120 940 120 {lab=pm2}
C {lab_pin.sym} 940 120 0 1 {name=l106 sig_type=std_logic lab=pm2}
N 920 150 940 150 {lab=vdd}
C {lab_pin.sym} 940 150 0 1 {name=l107 sig_type=std_logic lab=vdd}
N 920 180 940 180 {lab=p2}
C {lab_pin.sym} 940 180 0 1 {name=l108 sig_type=std_logic lab=p2}
C {sky130_fd_pr/nfet_01v8.sym} 900 240 0 0 {name=MNTAP2B
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {W 0.84u: drives the p2 loads} 940 220 0 0 0.2 0.2 {}
N 880 240 860 240 {lab=d2}
C {lab_pin.sym} 860 240 0 0 {name=l109 sig_type=std_logic lab=d2}
N 920 210 940 210 {lab=p2}
C {lab_pin.sym} 940 210 0 1 {name=l110 sig_type=std_logic lab=p2}
N 920 240 940 240 {lab=vss}
C {lab_pin.sym} 940 240 0 1 {name=l111 sig_type=std_logic lab=vss}
N 920 270 940 270 {lab=nm2}
C {lab_pin.sym} 940 270 0 1 {name=l112 sig_type=std_logic lab=nm2}
C {sky130_fd_pr/nfet_01v8.sym} 900 330 0 0 {name=MNTAP2A
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {W 0.84u: drives the p2 loads} 940 310 0 0 0.2 0.2 {}
N 880 330 860 330 {lab=d2}
C {lab_pin.sym} 860 330 0 0 {name=l113 sig_type=std_logic lab=d2}
N 920 300 940 300 {lab=nm2}
C {lab_pin.sym} 940 300 0 1 {name=l114 sig_type=std_logic lab=nm2}
N 920 330 940 330 {lab=vss}
C {lab_pin.sym} 940 330 0 1 {name=l115 sig_type=std_logic lab=vss}
N 920 360 940 360 {lab=vss}
C {lab_pin.sym} 940 360 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1050 60 0 0 {name=MPTAP2F
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {min: hysteresis} 1090 40 0 0 0.2 0.2 {}
N 1030 60 1010 60 {lab=p2}
C {lab_pin.sym} 1010 60 0 0 {name=l117 sig_type=std_logic lab=p2}
N 1070 30 1090 30 {lab=pm2}
C {lab_pin.sym} 1090 30 0 1 {name=l118 sig_type=std_logic lab=pm2}
N 1070 60 1090 60 {lab=vdd}
C {lab_pin.sym} 1090 60 0 1 {name=l119 sig_type=std_logic lab=vdd}
N 1070 90 1090 90 {lab=vss}
C {lab_pin.sym} 1090 90 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1050 330 0 0 {name=MNTAP2F
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {min: hysteresis} 1090 310 0 0 0.2 0.2 {}
N 1030 330 1010 330 {lab=p2}
C {lab_pin.sym} 1010 330 0 0 {name=l121 sig_type=std_logic lab=p2}
N 1070 300 1090 300 {lab=vdd}
C {lab_pin.sym} 1090 300 0 1 {name=l122 sig_type=std_logic lab=vdd}
N 1070 330 1090 330 {lab=vss}
C {lab_pin.sym} 1090 330 0 1 {name=l123 sig_type=std_logic lab=vss}
N 1070 360 1090 360 {lab=nm2}
C {lab_pin.sym} 1090 360 0 1 {name=l124 sig_type=std_logic lab=nm2}
C {sky130_fd_pr/pfet_01v8.sym} 1200 120 0 0 {name=MPCMP2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {min: complement tap} 1240 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=MNCMP2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {min: complement tap} 1240 220 0 0 0.2 0.2 {}
N 1180 120 1180 180 {lab=p2}
N 1180 180 1180 240 {lab=p2}
N 1140 180 1180 180 {lab=p2}
C {lab_pin.sym} 1140 180 0 0 {name=l41 sig_type=std_logic lab=p2}
N 1220 150 1220 180 {lab=p2_b}
N 1220 180 1220 210 {lab=p2_b}
N 1220 180 1260 180 {lab=p2_b}
C {lab_pin.sym} 1260 180 0 1 {name=l42 sig_type=std_logic lab=p2_b}
N 1220 90 1240 90 {lab=vdd}
C {lab_pin.sym} 1240 90 0 1 {name=l43 sig_type=std_logic lab=vdd}
N 1220 120 1240 120 {lab=vdd}
C {lab_pin.sym} 1240 120 0 1 {name=l44 sig_type=std_logic lab=vdd}
N 1220 270 1240 270 {lab=vss}
C {lab_pin.sym} 1240 270 0 1 {name=l45 sig_type=std_logic lab=vss}
N 1220 240 1240 240 {lab=vss}
C {lab_pin.sym} 1240 240 0 1 {name=l46 sig_type=std_logic lab=vss}
T {Gap after steps 5, 1} 0 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 620 0 0 {name=MPSRC3
L=0.15
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {Wp 0.6u: equal rise and fall delay} 40 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 740 0 0 {name=MNSRC3
L=0.6
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {Ln 0.6u: Ron offsets RC over corners} 40 720 0 0 0.2 0.2 {}
N -20 620 -20 680 {lab=p2}
N -20 680 -20 740 {lab=p2}
N -60 680 -20 680 {lab=p2}
C {lab_pin.sym} -60 680 0 0 {name=l47 sig_type=std_logic lab=p2}
N 20 650 20 680 {lab=src3}
N 20 680 20 710 {lab=src3}
N 20 680 60 680 {lab=src3}
C {lab_pin.sym} 60 680 0 1 {name=l48 sig_type=std_logic lab=src3}
N 20 590 40 590 {lab=vdd}
C {lab_pin.sym} 40 590 0 1 {name=l49 sig_type=std_logic lab=vdd}
N 20 620 40 620 {lab=vdd}
C {lab_pin.sym} 40 620 0 1 {name=l50 sig_type=std_logic lab=vdd}
N 20 770 40 770 {lab=vss}
C {lab_pin.sym} 40 770 0 1 {name=l51 sig_type=std_logic lab=vss}
N 20 740 40 740 {lab=vss}
C {lab_pin.sym} 40 740 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 350 680 0 0 {name=R3
W=0.35
L=22
model=res_high_po
spiceprefix=X
mult=1}
N 350 650 350 620 {lab=src3}
C {lab_pin.sym} 350 620 0 1 {name=l53 sig_type=std_logic lab=src3}
N 350 710 350 740 {lab=d3}
C {lab_pin.sym} 350 740 0 1 {name=l54 sig_type=std_logic lab=d3}
N 330 680 310 680 {lab=vss}
C {lab_pin.sym} 310 680 0 0 {name=l55 sig_type=std_logic lab=vss}
T {L 22u: gap after steps 5, 1} 380 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 680 0 0 {name=C3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 600 650 600 620 {lab=d3}
C {lab_pin.sym} 600 620 0 1 {name=l56 sig_type=std_logic lab=d3}
N 600 710 600 740 {lab=vss}
C {lab_pin.sym} 600 740 0 1 {name=l57 sig_type=std_logic lab=vss}
T {7x7u: RC of the gap} 630 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 620 0 0 {name=MPTAP3
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {Wp 2Wn: trip near vdd/2} 940 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 740 0 0 {name=MNTAP3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {Wp 2Wn: trip near vdd/2} 940 720 0 0 0.2 0.2 {}
N 880 620 880 680 {lab=d3}
N 880 680 880 740 {lab=d3}
N 840 680 880 680 {lab=d3}
C {lab_pin.sym} 840 680 0 0 {name=l58 sig_type=std_logic lab=d3}
N 920 650 920 680 {lab=p3}
N 920 680 920 710 {lab=p3}
N 920 680 960 680 {lab=p3}
C {lab_pin.sym} 960 680 0 1 {name=l59 sig_type=std_logic lab=p3}
N 920 590 940 590 {lab=vdd}
C {lab_pin.sym} 940 590 0 1 {name=l60 sig_type=std_logic lab=vdd}
N 920 620 940 620 {lab=vdd}
C {lab_pin.sym} 940 620 0 1 {name=l61 sig_type=std_logic lab=vdd}
N 920 770 940 770 {lab=vss}
C {lab_pin.sym} 940 770 0 1 {name=l62 sig_type=std_logic lab=vss}
N 920 740 940 740 {lab=vss}
C {lab_pin.sym} 940 740 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 620 0 0 {name=MPCMP3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {min: complement tap} 1240 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 740 0 0 {name=MNCMP3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {min: complement tap} 1240 720 0 0 0.2 0.2 {}
N 1180 620 1180 680 {lab=p3}
N 1180 680 1180 740 {lab=p3}
N 1140 680 1180 680 {lab=p3}
C {lab_pin.sym} 1140 680 0 0 {name=l64 sig_type=std_logic lab=p3}
N 1220 650 1220 680 {lab=p3_b}
N 1220 680 1220 710 {lab=p3_b}
N 1220 680 1260 680 {lab=p3_b}
C {lab_pin.sym} 1260 680 0 1 {name=l65 sig_type=std_logic lab=p3_b}
N 1220 590 1240 590 {lab=vdd}
C {lab_pin.sym} 1240 590 0 1 {name=l66 sig_type=std_logic lab=vdd}
N 1220 620 1240 620 {lab=vdd}
C {lab_pin.sym} 1240 620 0 1 {name=l67 sig_type=std_logic lab=vdd}
N 1220 770 1240 770 {lab=vss}
C {lab_pin.sym} 1240 770 0 1 {name=l68 sig_type=std_logic lab=vss}
N 1220 740 1240 740 {lab=vss}
C {lab_pin.sym} 1240 740 0 1 {name=l69 sig_type=std_logic lab=vss}
