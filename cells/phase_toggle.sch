v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
T {phase_toggle.sch -- gated toggle flip-flop of the phase bit} -400 -530 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -420 0 0 {name=p1 lab=ck}
C {ipin.sym} -400 -390 0 0 {name=p2 lab=en}
C {opin.sym} -400 -360 0 0 {name=p3 lab=q}
C {opin.sym} -400 -330 0 0 {name=p4 lab=q_b}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p6 lab=vss}
T {Clock gate} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -330 0 0 {name=MPGC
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
T {min: gated clock edge} 40 -350 0 0 0.2 0.2 {}
N 20 -300 40 -300 {lab=g_b}
C {lab_pin.sym} 40 -300 0 1 {name=l1 sig_type=std_logic lab=g_b}
N -20 -330 -40 -330 {lab=ck}
C {lab_pin.sym} -40 -330 0 0 {name=l2 sig_type=std_logic lab=ck}
N 20 -360 40 -360 {lab=vdd}
C {lab_pin.sym} 40 -360 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 20 -330 40 -330 {lab=vdd}
C {lab_pin.sym} 40 -330 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 -330 0 0 {name=MPGE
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
T {min: gated clock edge} 290 -350 0 0 0.2 0.2 {}
N 270 -300 290 -300 {lab=g_b}
C {lab_pin.sym} 290 -300 0 1 {name=l5 sig_type=std_logic lab=g_b}
N 230 -330 210 -330 {lab=en}
C {lab_pin.sym} 210 -330 0 0 {name=l6 sig_type=std_logic lab=en}
N 270 -360 290 -360 {lab=vdd}
C {lab_pin.sym} 290 -360 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 270 -330 290 -330 {lab=vdd}
C {lab_pin.sym} 290 -330 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=MNGC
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
T {min: gated clock edge} 40 -200 0 0 0.2 0.2 {}
N 20 -210 40 -210 {lab=g_b}
C {lab_pin.sym} 40 -210 0 1 {name=l9 sig_type=std_logic lab=g_b}
N -20 -180 -40 -180 {lab=ck}
C {lab_pin.sym} -40 -180 0 0 {name=l10 sig_type=std_logic lab=ck}
N 20 -180 40 -180 {lab=vss}
C {lab_pin.sym} 40 -180 0 1 {name=l11 sig_type=std_logic lab=vss}
N 20 -150 20 -130 {lab=gmid}
N 20 -130 20 -110 {lab=gmid}
N 20 -130 50 -130 {lab=gmid}
C {lab_pin.sym} 50 -130 0 1 {name=l12 sig_type=std_logic lab=gmid}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MNGE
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
T {min: gated clock edge} 40 -100 0 0 0.2 0.2 {}
N -20 -80 -40 -80 {lab=en}
C {lab_pin.sym} -40 -80 0 0 {name=l13 sig_type=std_logic lab=en}
N 20 -80 40 -80 {lab=vss}
C {lab_pin.sym} 40 -80 0 1 {name=l14 sig_type=std_logic lab=vss}
N 20 -50 40 -50 {lab=vss}
C {lab_pin.sym} 40 -50 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 250 -100 0 0 {name=MPCG
L=0.5
W=0.5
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
T {0.5/0.5u: holds gmid within its rails} 290 -120 0 0 0.2 0.2 {}
N 270 -70 290 -70 {lab=vdd}
C {lab_pin.sym} 290 -70 0 1 {name=l16 sig_type=std_logic lab=vdd}
N 230 -100 210 -100 {lab=gmid}
C {lab_pin.sym} 210 -100 0 0 {name=l17 sig_type=std_logic lab=gmid}
N 270 -130 290 -130 {lab=vdd}
C {lab_pin.sym} 290 -130 0 1 {name=l18 sig_type=std_logic lab=vdd}
N 270 -100 290 -100 {lab=vdd}
C {lab_pin.sym} 290 -100 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 550 -380 0 0 {name=MPG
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
T {min: drives one flip-flop} 590 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -260 0 0 {name=MNG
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
T {min: drives one flip-flop} 590 -280 0 0 0.2 0.2 {}
N 530 -380 530 -320 {lab=g_b}
N 530 -320 530 -260 {lab=g_b}
N 490 -320 530 -320 {lab=g_b}
C {lab_pin.sym} 490 -320 0 0 {name=l20 sig_type=std_logic lab=g_b}
N 570 -350 570 -320 {lab=g}
N 570 -320 570 -290 {lab=g}
N 570 -320 610 -320 {lab=g}
C {lab_pin.sym} 610 -320 0 1 {name=l21 sig_type=std_logic lab=g}
N 570 -410 590 -410 {lab=vdd}
C {lab_pin.sym} 590 -410 0 1 {name=l22 sig_type=std_logic lab=vdd}
N 570 -380 590 -380 {lab=vdd}
C {lab_pin.sym} 590 -380 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 570 -230 590 -230 {lab=vss}
C {lab_pin.sym} 590 -230 0 1 {name=l24 sig_type=std_logic lab=vss}
N 570 -260 590 -260 {lab=vss}
C {lab_pin.sym} 590 -260 0 1 {name=l25 sig_type=std_logic lab=vss}
T {Master} 900 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -330 0 0 {name=MNML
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
T {min: runs only when enabled} 940 -350 0 0 0.2 0.2 {}
N 920 -360 940 -360 {lab=q_b}
C {lab_pin.sym} 940 -360 0 1 {name=l26 sig_type=std_logic lab=q_b}
N 880 -330 860 -330 {lab=g_b}
C {lab_pin.sym} 860 -330 0 0 {name=l27 sig_type=std_logic lab=g_b}
N 920 -300 940 -300 {lab=m1}
C {lab_pin.sym} 940 -300 0 1 {name=l28 sig_type=std_logic lab=m1}
N 920 -330 940 -330 {lab=vss}
C {lab_pin.sym} 940 -330 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -180 0 0 {name=MPML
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
T {min: runs only when enabled} 940 -200 0 0 0.2 0.2 {}
N 920 -150 940 -150 {lab=q_b}
C {lab_pin.sym} 940 -150 0 1 {name=l30 sig_type=std_logic lab=q_b}
N 880 -180 860 -180 {lab=g}
C {lab_pin.sym} 860 -180 0 0 {name=l31 sig_type=std_logic lab=g}
N 920 -210 940 -210 {lab=m1}
C {lab_pin.sym} 940 -210 0 1 {name=l32 sig_type=std_logic lab=m1}
N 920 -180 940 -180 {lab=vdd}
C {lab_pin.sym} 940 -180 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -380 0 0 {name=MPM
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
T {min: runs only when enabled} 1240 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -260 0 0 {name=MNM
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
T {min: runs only when enabled} 1240 -280 0 0 0.2 0.2 {}
N 1180 -380 1180 -320 {lab=m1}
N 1180 -320 1180 -260 {lab=m1}
N 1140 -320 1180 -320 {lab=m1}
C {lab_pin.sym} 1140 -320 0 0 {name=l34 sig_type=std_logic lab=m1}
N 1220 -350 1220 -320 {lab=m2}
N 1220 -320 1220 -290 {lab=m2}
N 1220 -320 1260 -320 {lab=m2}
C {lab_pin.sym} 1260 -320 0 1 {name=l35 sig_type=std_logic lab=m2}
N 1220 -410 1240 -410 {lab=vdd}
C {lab_pin.sym} 1240 -410 0 1 {name=l36 sig_type=std_logic lab=vdd}
N 1220 -380 1240 -380 {lab=vdd}
C {lab_pin.sym} 1240 -380 0 1 {name=l37 sig_type=std_logic lab=vdd}
N 1220 -230 1240 -230 {lab=vss}
C {lab_pin.sym} 1240 -230 0 1 {name=l38 sig_type=std_logic lab=vss}
N 1220 -260 1240 -260 {lab=vss}
C {lab_pin.sym} 1240 -260 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -380 0 0 {name=MPMH2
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
T {min: master hold, off while loading} 1540 -400 0 0 0.2 0.2 {}
N 1520 -410 1540 -410 {lab=vdd}
C {lab_pin.sym} 1540 -410 0 1 {name=l40 sig_type=std_logic lab=vdd}
N 1480 -380 1460 -380 {lab=m2}
C {lab_pin.sym} 1460 -380 0 0 {name=l41 sig_type=std_logic lab=m2}
N 1520 -380 1540 -380 {lab=vdd}
C {lab_pin.sym} 1540 -380 0 1 {name=l42 sig_type=std_logic lab=vdd}
N 1520 -350 1520 -330 {lab=mp}
N 1520 -330 1520 -310 {lab=mp}
N 1520 -330 1550 -330 {lab=mp}
C {lab_pin.sym} 1550 -330 0 1 {name=l43 sig_type=std_logic lab=mp}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -280 0 0 {name=MPMHC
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
T {min: master hold, off while loading} 1540 -300 0 0 0.2 0.2 {}
N 1480 -280 1460 -280 {lab=g_b}
C {lab_pin.sym} 1460 -280 0 0 {name=l44 sig_type=std_logic lab=g_b}
N 1520 -280 1540 -280 {lab=vdd}
C {lab_pin.sym} 1540 -280 0 1 {name=l45 sig_type=std_logic lab=vdd}
N 1520 -250 1540 -250 {lab=m1}
C {lab_pin.sym} 1540 -250 0 1 {name=l46 sig_type=std_logic lab=m1}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=MNMHC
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
T {min: master hold, off while loading} 1540 -120 0 0 0.2 0.2 {}
N 1520 -130 1540 -130 {lab=m1}
C {lab_pin.sym} 1540 -130 0 1 {name=l47 sig_type=std_logic lab=m1}
N 1480 -100 1460 -100 {lab=g}
C {lab_pin.sym} 1460 -100 0 0 {name=l48 sig_type=std_logic lab=g}
N 1520 -100 1540 -100 {lab=vss}
C {lab_pin.sym} 1540 -100 0 1 {name=l49 sig_type=std_logic lab=vss}
N 1520 -70 1520 -50 {lab=mn}
N 1520 -50 1520 -30 {lab=mn}
N 1520 -50 1550 -50 {lab=mn}
C {lab_pin.sym} 1550 -50 0 1 {name=l50 sig_type=std_logic lab=mn}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNMH2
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
T {min: master hold, off while loading} 1540 -20 0 0 0.2 0.2 {}
N 1480 0 1460 0 {lab=m2}
C {lab_pin.sym} 1460 0 0 0 {name=l51 sig_type=std_logic lab=m2}
N 1520 0 1540 0 {lab=vss}
C {lab_pin.sym} 1540 0 0 1 {name=l52 sig_type=std_logic lab=vss}
N 1520 30 1540 30 {lab=vss}
C {lab_pin.sym} 1540 30 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=MNCMP
L=0.5
W=0.5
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
T {0.5/0.5u: holds mp within its rails} 1540 130 0 0 0.2 0.2 {}
N 1520 120 1540 120 {lab=vss}
C {lab_pin.sym} 1540 120 0 1 {name=l54 sig_type=std_logic lab=vss}
N 1480 150 1460 150 {lab=mp}
C {lab_pin.sym} 1460 150 0 0 {name=l55 sig_type=std_logic lab=mp}
N 1520 180 1540 180 {lab=vss}
C {lab_pin.sym} 1540 180 0 1 {name=l56 sig_type=std_logic lab=vss}
N 1520 150 1540 150 {lab=vss}
C {lab_pin.sym} 1540 150 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MPCMN
L=0.5
W=0.5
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
T {0.5/0.5u: holds mn within its rails} 1540 280 0 0 0.2 0.2 {}
N 1520 330 1540 330 {lab=vdd}
C {lab_pin.sym} 1540 330 0 1 {name=l58 sig_type=std_logic lab=vdd}
N 1480 300 1460 300 {lab=mn}
C {lab_pin.sym} 1460 300 0 0 {name=l59 sig_type=std_logic lab=mn}
N 1520 270 1540 270 {lab=vdd}
C {lab_pin.sym} 1540 270 0 1 {name=l60 sig_type=std_logic lab=vdd}
N 1520 300 1540 300 {lab=vdd}
C {lab_pin.sym} 1540 300 0 1 {name=l61 sig_type=std_logic lab=vdd}
T {Slave} 1900 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -330 0 0 {name=MNSL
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
T {min: runs only when enabled} 1940 -350 0 0 0.2 0.2 {}
N 1920 -360 1940 -360 {lab=m2}
C {lab_pin.sym} 1940 -360 0 1 {name=l62 sig_type=std_logic lab=m2}
N 1880 -330 1860 -330 {lab=g}
C {lab_pin.sym} 1860 -330 0 0 {name=l63 sig_type=std_logic lab=g}
N 1920 -300 1940 -300 {lab=s1}
C {lab_pin.sym} 1940 -300 0 1 {name=l64 sig_type=std_logic lab=s1}
N 1920 -330 1940 -330 {lab=vss}
C {lab_pin.sym} 1940 -330 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -180 0 0 {name=MPSL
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
T {min: runs only when enabled} 1940 -200 0 0 0.2 0.2 {}
N 1920 -150 1940 -150 {lab=m2}
C {lab_pin.sym} 1940 -150 0 1 {name=l66 sig_type=std_logic lab=m2}
N 1880 -180 1860 -180 {lab=g_b}
C {lab_pin.sym} 1860 -180 0 0 {name=l67 sig_type=std_logic lab=g_b}
N 1920 -210 1940 -210 {lab=s1}
C {lab_pin.sym} 1940 -210 0 1 {name=l68 sig_type=std_logic lab=s1}
N 1920 -180 1940 -180 {lab=vdd}
C {lab_pin.sym} 1940 -180 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -380 0 0 {name=MPS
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
T {min: runs only when enabled} 2240 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -260 0 0 {name=MNS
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
T {min: runs only when enabled} 2240 -280 0 0 0.2 0.2 {}
N 2180 -380 2180 -320 {lab=s1}
N 2180 -320 2180 -260 {lab=s1}
N 2140 -320 2180 -320 {lab=s1}
C {lab_pin.sym} 2140 -320 0 0 {name=l70 sig_type=std_logic lab=s1}
N 2220 -350 2220 -320 {lab=q}
N 2220 -320 2220 -290 {lab=q}
N 2220 -320 2260 -320 {lab=q}
C {lab_pin.sym} 2260 -320 0 1 {name=l71 sig_type=std_logic lab=q}
N 2220 -410 2240 -410 {lab=vdd}
C {lab_pin.sym} 2240 -410 0 1 {name=l72 sig_type=std_logic lab=vdd}
N 2220 -380 2240 -380 {lab=vdd}
C {lab_pin.sym} 2240 -380 0 1 {name=l73 sig_type=std_logic lab=vdd}
N 2220 -230 2240 -230 {lab=vss}
C {lab_pin.sym} 2240 -230 0 1 {name=l74 sig_type=std_logic lab=vss}
N 2220 -260 2240 -260 {lab=vss}
C {lab_pin.sym} 2240 -260 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -380 0 0 {name=MPSHQ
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
T {min: slave hold, off while loading} 2540 -400 0 0 0.2 0.2 {}
N 2520 -410 2540 -410 {lab=vdd}
C {lab_pin.sym} 2540 -410 0 1 {name=l76 sig_type=std_logic lab=vdd}
N 2480 -380 2460 -380 {lab=q}
C {lab_pin.sym} 2460 -380 0 0 {name=l77 sig_type=std_logic lab=q}
N 2520 -380 2540 -380 {lab=vdd}
C {lab_pin.sym} 2540 -380 0 1 {name=l78 sig_type=std_logic lab=vdd}
N 2520 -350 2520 -330 {lab=sp}
N 2520 -330 2520 -310 {lab=sp}
N 2520 -330 2550 -330 {lab=sp}
C {lab_pin.sym} 2550 -330 0 1 {name=l79 sig_type=std_logic lab=sp}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -280 0 0 {name=MPSHC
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
T {min: slave hold, off while loading} 2540 -300 0 0 0.2 0.2 {}
N 2480 -280 2460 -280 {lab=g}
C {lab_pin.sym} 2460 -280 0 0 {name=l80 sig_type=std_logic lab=g}
N 2520 -280 2540 -280 {lab=vdd}
C {lab_pin.sym} 2540 -280 0 1 {name=l81 sig_type=std_logic lab=vdd}
N 2520 -250 2540 -250 {lab=s1}
C {lab_pin.sym} 2540 -250 0 1 {name=l82 sig_type=std_logic lab=s1}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -100 0 0 {name=MNSHC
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
T {min: slave hold, off while loading} 2540 -120 0 0 0.2 0.2 {}
N 2520 -130 2540 -130 {lab=s1}
C {lab_pin.sym} 2540 -130 0 1 {name=l83 sig_type=std_logic lab=s1}
N 2480 -100 2460 -100 {lab=g_b}
C {lab_pin.sym} 2460 -100 0 0 {name=l84 sig_type=std_logic lab=g_b}
N 2520 -100 2540 -100 {lab=vss}
C {lab_pin.sym} 2540 -100 0 1 {name=l85 sig_type=std_logic lab=vss}
N 2520 -70 2520 -50 {lab=sn}
N 2520 -50 2520 -30 {lab=sn}
N 2520 -50 2550 -50 {lab=sn}
C {lab_pin.sym} 2550 -50 0 1 {name=l86 sig_type=std_logic lab=sn}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MNSHQ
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
T {min: slave hold, off while loading} 2540 -20 0 0 0.2 0.2 {}
N 2480 0 2460 0 {lab=q}
C {lab_pin.sym} 2460 0 0 0 {name=l87 sig_type=std_logic lab=q}
N 2520 0 2540 0 {lab=vss}
C {lab_pin.sym} 2540 0 0 1 {name=l88 sig_type=std_logic lab=vss}
N 2520 30 2540 30 {lab=vss}
C {lab_pin.sym} 2540 30 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 150 0 0 {name=MNCSP
L=0.5
W=0.5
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
T {0.5/0.5u: holds sp within its rails} 2540 130 0 0 0.2 0.2 {}
N 2520 120 2540 120 {lab=vss}
C {lab_pin.sym} 2540 120 0 1 {name=l90 sig_type=std_logic lab=vss}
N 2480 150 2460 150 {lab=sp}
C {lab_pin.sym} 2460 150 0 0 {name=l91 sig_type=std_logic lab=sp}
N 2520 180 2540 180 {lab=vss}
C {lab_pin.sym} 2540 180 0 1 {name=l92 sig_type=std_logic lab=vss}
N 2520 150 2540 150 {lab=vss}
C {lab_pin.sym} 2540 150 0 1 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 300 0 0 {name=MPCSN
L=0.5
W=0.5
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
T {0.5/0.5u: holds sn within its rails} 2540 280 0 0 0.2 0.2 {}
N 2520 330 2540 330 {lab=vdd}
C {lab_pin.sym} 2540 330 0 1 {name=l94 sig_type=std_logic lab=vdd}
N 2480 300 2460 300 {lab=sn}
C {lab_pin.sym} 2460 300 0 0 {name=l95 sig_type=std_logic lab=sn}
N 2520 270 2540 270 {lab=vdd}
C {lab_pin.sym} 2540 270 0 1 {name=l96 sig_type=std_logic lab=vdd}
N 2520 300 2540 300 {lab=vdd}
C {lab_pin.sym} 2540 300 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -380 0 0 {name=MPQB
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
T {min: runs only when enabled} 2940 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -260 0 0 {name=MNQB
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
T {min: runs only when enabled} 2940 -280 0 0 0.2 0.2 {}
N 2880 -380 2880 -320 {lab=q}
N 2880 -320 2880 -260 {lab=q}
N 2840 -320 2880 -320 {lab=q}
C {lab_pin.sym} 2840 -320 0 0 {name=l98 sig_type=std_logic lab=q}
N 2920 -350 2920 -320 {lab=q_b}
N 2920 -320 2920 -290 {lab=q_b}
N 2920 -320 2960 -320 {lab=q_b}
C {lab_pin.sym} 2960 -320 0 1 {name=l99 sig_type=std_logic lab=q_b}
N 2920 -410 2940 -410 {lab=vdd}
C {lab_pin.sym} 2940 -410 0 1 {name=l100 sig_type=std_logic lab=vdd}
N 2920 -380 2940 -380 {lab=vdd}
C {lab_pin.sym} 2940 -380 0 1 {name=l101 sig_type=std_logic lab=vdd}
N 2920 -230 2940 -230 {lab=vss}
C {lab_pin.sym} 2940 -230 0 1 {name=l102 sig_type=std_logic lab=vss}
N 2920 -260 2940 -260 {lab=vss}
C {lab_pin.sym} 2940 -260 0 1 {name=l103 sig_type=std_logic lab=vss}
