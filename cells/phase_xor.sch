v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
T {phase_xor.sch -- phase bit from the two toggles} -400 -530 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -420 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -390 0 0 {name=p2 lab=a_b}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=b}
C {ipin.sym} -400 -330 0 0 {name=p4 lab=b_b}
C {opin.sym} -400 -300 0 0 {name=p5 lab=p}
C {opin.sym} -400 -270 0 0 {name=p6 lab=p_b}
C {iopin.sym} -400 -240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -210 0 0 {name=p8 lab=vss}
T {Exclusive or} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -330 0 0 {name=MPXA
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
T {W 0.84u: two in series} 40 -350 0 0 0.2 0.2 {}
N 20 -300 40 -300 {lab=xmid}
C {lab_pin.sym} 40 -300 0 1 {name=l1 sig_type=std_logic lab=xmid}
N -20 -330 -40 -330 {lab=a}
C {lab_pin.sym} -40 -330 0 0 {name=l2 sig_type=std_logic lab=a}
N 20 -360 40 -360 {lab=vdd}
C {lab_pin.sym} 40 -360 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 20 -330 40 -330 {lab=vdd}
C {lab_pin.sym} 40 -330 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 -330 0 0 {name=MPXB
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
T {W 0.84u: two in series} 290 -350 0 0 0.2 0.2 {}
N 270 -300 290 -300 {lab=xmid}
C {lab_pin.sym} 290 -300 0 1 {name=l5 sig_type=std_logic lab=xmid}
N 230 -330 210 -330 {lab=b}
C {lab_pin.sym} 210 -330 0 0 {name=l6 sig_type=std_logic lab=b}
N 270 -360 290 -360 {lab=vdd}
C {lab_pin.sym} 290 -360 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 270 -330 290 -330 {lab=vdd}
C {lab_pin.sym} 290 -330 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=MPXAB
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
T {W 0.84u: two in series} 40 -200 0 0 0.2 0.2 {}
N 20 -150 40 -150 {lab=phase}
C {lab_pin.sym} 40 -150 0 1 {name=l9 sig_type=std_logic lab=phase}
N -20 -180 -40 -180 {lab=a_b}
C {lab_pin.sym} -40 -180 0 0 {name=l10 sig_type=std_logic lab=a_b}
N 20 -210 40 -210 {lab=xmid}
C {lab_pin.sym} 40 -210 0 1 {name=l11 sig_type=std_logic lab=xmid}
N 20 -180 40 -180 {lab=vdd}
C {lab_pin.sym} 40 -180 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 -180 0 0 {name=MPXBB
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
T {W 0.84u: two in series} 290 -200 0 0 0.2 0.2 {}
N 270 -150 290 -150 {lab=phase}
C {lab_pin.sym} 290 -150 0 1 {name=l13 sig_type=std_logic lab=phase}
N 230 -180 210 -180 {lab=b_b}
C {lab_pin.sym} 210 -180 0 0 {name=l14 sig_type=std_logic lab=b_b}
N 270 -210 290 -210 {lab=xmid}
C {lab_pin.sym} 290 -210 0 1 {name=l15 sig_type=std_logic lab=xmid}
N 270 -180 290 -180 {lab=vdd}
C {lab_pin.sym} 290 -180 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNXA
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
T {min: drives one inverter} 40 -20 0 0 0.2 0.2 {}
N 20 -30 40 -30 {lab=phase}
C {lab_pin.sym} 40 -30 0 1 {name=l17 sig_type=std_logic lab=phase}
N -20 0 -40 0 {lab=a}
C {lab_pin.sym} -40 0 0 0 {name=l18 sig_type=std_logic lab=a}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 0 1 {name=l19 sig_type=std_logic lab=vss}
N 20 30 20 50 {lab=n1}
N 20 50 20 70 {lab=n1}
N 20 50 50 50 {lab=n1}
C {lab_pin.sym} 50 50 0 1 {name=l20 sig_type=std_logic lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNXB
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
T {min: drives one inverter} 40 80 0 0 0.2 0.2 {}
N -20 100 -40 100 {lab=b}
C {lab_pin.sym} -40 100 0 0 {name=l21 sig_type=std_logic lab=b}
N 20 100 40 100 {lab=vss}
C {lab_pin.sym} 40 100 0 1 {name=l22 sig_type=std_logic lab=vss}
N 20 130 40 130 {lab=vss}
C {lab_pin.sym} 40 130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=MNXAB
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
T {min: drives one inverter} 290 -20 0 0 0.2 0.2 {}
N 270 -30 290 -30 {lab=phase}
C {lab_pin.sym} 290 -30 0 1 {name=l24 sig_type=std_logic lab=phase}
N 230 0 210 0 {lab=a_b}
C {lab_pin.sym} 210 0 0 0 {name=l25 sig_type=std_logic lab=a_b}
N 270 0 290 0 {lab=vss}
C {lab_pin.sym} 290 0 0 1 {name=l26 sig_type=std_logic lab=vss}
N 270 30 270 50 {lab=n2}
N 270 50 270 70 {lab=n2}
N 270 50 300 50 {lab=n2}
C {lab_pin.sym} 300 50 0 1 {name=l27 sig_type=std_logic lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 250 100 0 0 {name=MNXBB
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
T {min: drives one inverter} 290 80 0 0 0.2 0.2 {}
N 230 100 210 100 {lab=b_b}
C {lab_pin.sym} 210 100 0 0 {name=l28 sig_type=std_logic lab=b_b}
N 270 100 290 100 {lab=vss}
C {lab_pin.sym} 290 100 0 1 {name=l29 sig_type=std_logic lab=vss}
N 270 130 290 130 {lab=vss}
C {lab_pin.sym} 290 130 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MNCX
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
T {0.5/0.5u: holds xmid within its rails} 40 260 0 0 0.2 0.2 {}
N 20 250 40 250 {lab=vss}
C {lab_pin.sym} 40 250 0 1 {name=l31 sig_type=std_logic lab=vss}
N -20 280 -40 280 {lab=xmid}
C {lab_pin.sym} -40 280 0 0 {name=l32 sig_type=std_logic lab=xmid}
N 20 310 40 310 {lab=vss}
C {lab_pin.sym} 40 310 0 1 {name=l33 sig_type=std_logic lab=vss}
N 20 280 40 280 {lab=vss}
C {lab_pin.sym} 40 280 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 430 0 0 {name=MPCN1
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
model=pfet_01v8
spiceprefix=X
}
T {2/0.5u: holds n1 within its rails} 40 410 0 0 0.2 0.2 {}
N 20 460 40 460 {lab=vdd}
C {lab_pin.sym} 40 460 0 1 {name=l35 sig_type=std_logic lab=vdd}
N -20 430 -40 430 {lab=n1}
C {lab_pin.sym} -40 430 0 0 {name=l36 sig_type=std_logic lab=n1}
N 20 400 40 400 {lab=vdd}
C {lab_pin.sym} 40 400 0 1 {name=l37 sig_type=std_logic lab=vdd}
N 20 430 40 430 {lab=vdd}
C {lab_pin.sym} 40 430 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 430 0 0 {name=MPCN2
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
model=pfet_01v8
spiceprefix=X
}
T {2/0.5u: holds n2 within its rails} 290 410 0 0 0.2 0.2 {}
N 270 460 290 460 {lab=vdd}
C {lab_pin.sym} 290 460 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 230 430 210 430 {lab=n2}
C {lab_pin.sym} 210 430 0 0 {name=l40 sig_type=std_logic lab=n2}
N 270 400 290 400 {lab=vdd}
C {lab_pin.sym} 290 400 0 1 {name=l41 sig_type=std_logic lab=vdd}
N 270 430 290 430 {lab=vdd}
C {lab_pin.sym} 290 430 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {Buffers} 700 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -380 0 0 {name=MPPB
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
T {min: gate load only} 740 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -260 0 0 {name=MNPB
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
T {min: gate load only} 740 -280 0 0 0.2 0.2 {}
N 680 -380 680 -320 {lab=phase}
N 680 -320 680 -260 {lab=phase}
N 640 -320 680 -320 {lab=phase}
C {lab_pin.sym} 640 -320 0 0 {name=l43 sig_type=std_logic lab=phase}
N 720 -350 720 -320 {lab=p_b}
N 720 -320 720 -290 {lab=p_b}
N 720 -320 760 -320 {lab=p_b}
C {lab_pin.sym} 760 -320 0 1 {name=l44 sig_type=std_logic lab=p_b}
N 720 -410 740 -410 {lab=vdd}
C {lab_pin.sym} 740 -410 0 1 {name=l45 sig_type=std_logic lab=vdd}
N 720 -380 740 -380 {lab=vdd}
C {lab_pin.sym} 740 -380 0 1 {name=l46 sig_type=std_logic lab=vdd}
N 720 -230 740 -230 {lab=vss}
C {lab_pin.sym} 740 -230 0 1 {name=l47 sig_type=std_logic lab=vss}
N 720 -260 740 -260 {lab=vss}
C {lab_pin.sym} 740 -260 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -380 0 0 {name=MPP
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
T {min: gate load only} 1040 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -260 0 0 {name=MNP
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
T {min: gate load only} 1040 -280 0 0 0.2 0.2 {}
N 980 -380 980 -320 {lab=p_b}
N 980 -320 980 -260 {lab=p_b}
N 940 -320 980 -320 {lab=p_b}
C {lab_pin.sym} 940 -320 0 0 {name=l49 sig_type=std_logic lab=p_b}
N 1020 -350 1020 -320 {lab=p}
N 1020 -320 1020 -290 {lab=p}
N 1020 -320 1060 -320 {lab=p}
C {lab_pin.sym} 1060 -320 0 1 {name=l50 sig_type=std_logic lab=p}
N 1020 -410 1040 -410 {lab=vdd}
C {lab_pin.sym} 1040 -410 0 1 {name=l51 sig_type=std_logic lab=vdd}
N 1020 -380 1040 -380 {lab=vdd}
C {lab_pin.sym} 1040 -380 0 1 {name=l52 sig_type=std_logic lab=vdd}
N 1020 -230 1040 -230 {lab=vss}
C {lab_pin.sym} 1040 -230 0 1 {name=l53 sig_type=std_logic lab=vss}
N 1020 -260 1040 -260 {lab=vss}
C {lab_pin.sym} 1040 -260 0 1 {name=l54 sig_type=std_logic lab=vss}
