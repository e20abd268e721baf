v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
T {det_sampler.sch -- det latch with metastability filter} -400 -530 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -420 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -390 0 0 {name=p2 lab=d_b}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {opin.sym} -400 -330 0 0 {name=p4 lab=q}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p6 lab=vss}
T {Set and reset stacks} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -380 0 0 {name=MNSET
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
T {W 0.42u: overrides keeper} 40 -400 0 0 0.2 0.2 {}
N 20 -410 40 -410 {lab=s_b}
C {lab_pin.sym} 40 -410 0 1 {name=l1 sig_type=std_logic lab=s_b}
N -20 -380 -40 -380 {lab=d}
C {lab_pin.sym} -40 -380 0 0 {name=l2 sig_type=std_logic lab=d}
N 20 -380 40 -380 {lab=vss}
C {lab_pin.sym} 40 -380 0 1 {name=l3 sig_type=std_logic lab=vss}
N 20 -350 20 -330 {lab=set}
N 20 -330 20 -310 {lab=set}
N 20 -330 50 -330 {lab=set}
C {lab_pin.sym} 50 -330 0 1 {name=l4 sig_type=std_logic lab=set}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=MNSEN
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
T {W 0.42u: overrides keeper} 40 -300 0 0 0.2 0.2 {}
N -20 -280 -40 -280 {lab=en}
C {lab_pin.sym} -40 -280 0 0 {name=l5 sig_type=std_logic lab=en}
N 20 -280 40 -280 {lab=vss}
C {lab_pin.sym} 40 -280 0 1 {name=l6 sig_type=std_logic lab=vss}
N 20 -250 40 -250 {lab=vss}
C {lab_pin.sym} 40 -250 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MNRST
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
T {W 0.42u: overrides keeper} 40 -100 0 0 0.2 0.2 {}
N 20 -110 40 -110 {lab=s}
C {lab_pin.sym} 40 -110 0 1 {name=l8 sig_type=std_logic lab=s}
N -20 -80 -40 -80 {lab=d_b}
C {lab_pin.sym} -40 -80 0 0 {name=l9 sig_type=std_logic lab=d_b}
N 20 -80 40 -80 {lab=vss}
C {lab_pin.sym} 40 -80 0 1 {name=l10 sig_type=std_logic lab=vss}
N 20 -50 20 -30 {lab=reset}
N 20 -30 20 -10 {lab=reset}
N 20 -30 50 -30 {lab=reset}
C {lab_pin.sym} 50 -30 0 1 {name=l11 sig_type=std_logic lab=reset}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=MNREN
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
T {W 0.42u: overrides keeper} 40 0 0 0 0.2 0.2 {}
N -20 20 -40 20 {lab=en}
C {lab_pin.sym} -40 20 0 0 {name=l12 sig_type=std_logic lab=en}
N 20 20 40 20 {lab=vss}
C {lab_pin.sym} 40 20 0 1 {name=l13 sig_type=std_logic lab=vss}
N 20 50 40 50 {lab=vss}
C {lab_pin.sym} 40 50 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MPCSET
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
T {0.5/0.5u: holds set within its rails} 40 200 0 0 0.2 0.2 {}
N 20 250 40 250 {lab=vdd}
C {lab_pin.sym} 40 250 0 1 {name=l15 sig_type=std_logic lab=vdd}
N -20 220 -40 220 {lab=set}
C {lab_pin.sym} -40 220 0 0 {name=l16 sig_type=std_logic lab=set}
N 20 190 40 190 {lab=vdd}
C {lab_pin.sym} 40 190 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 20 220 40 220 {lab=vdd}
C {lab_pin.sym} 40 220 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 370 0 0 {name=MPCRST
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
T {0.5/0.5u: holds reset within its rails} 40 350 0 0 0.2 0.2 {}
N 20 400 40 400 {lab=vdd}
C {lab_pin.sym} 40 400 0 1 {name=l19 sig_type=std_logic lab=vdd}
N -20 370 -40 370 {lab=reset}
C {lab_pin.sym} -40 370 0 0 {name=l20 sig_type=std_logic lab=reset}
N 20 340 40 340 {lab=vdd}
C {lab_pin.sym} 40 340 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 20 370 40 370 {lab=vdd}
C {lab_pin.sym} 40 370 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {Latch} 500 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -380 0 0 {name=MPKS
L=0.5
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
T {L 0.5u: keeper loses to set stack} 540 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -260 0 0 {name=MNKS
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
T {min: regeneration only} 540 -280 0 0 0.2 0.2 {}
N 480 -380 480 -320 {lab=s_b}
N 480 -320 480 -260 {lab=s_b}
N 440 -320 480 -320 {lab=s_b}
C {lab_pin.sym} 440 -320 0 0 {name=l23 sig_type=std_logic lab=s_b}
N 520 -350 520 -320 {lab=s}
N 520 -320 520 -290 {lab=s}
N 520 -320 560 -320 {lab=s}
C {lab_pin.sym} 560 -320 0 1 {name=l24 sig_type=std_logic lab=s}
N 520 -410 540 -410 {lab=vdd}
C {lab_pin.sym} 540 -410 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 520 -380 540 -380 {lab=vdd}
C {lab_pin.sym} 540 -380 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 520 -230 540 -230 {lab=vss}
C {lab_pin.sym} 540 -230 0 1 {name=l27 sig_type=std_logic lab=vss}
N 520 -260 540 -260 {lab=vss}
C {lab_pin.sym} 540 -260 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -380 0 0 {name=MPKSB
L=0.5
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
T {L 0.5u: keeper loses to set stack} 840 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -260 0 0 {name=MNKSB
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
T {min: regeneration only} 840 -280 0 0 0.2 0.2 {}
N 780 -380 780 -320 {lab=s}
N 780 -320 780 -260 {lab=s}
N 740 -320 780 -320 {lab=s}
C {lab_pin.sym} 740 -320 0 0 {name=l29 sig_type=std_logic lab=s}
N 820 -350 820 -320 {lab=s_b}
N 820 -320 820 -290 {lab=s_b}
N 820 -320 860 -320 {lab=s_b}
C {lab_pin.sym} 860 -320 0 1 {name=l30 sig_type=std_logic lab=s_b}
N 820 -410 840 -410 {lab=vdd}
C {lab_pin.sym} 840 -410 0 1 {name=l31 sig_type=std_logic lab=vdd}
N 820 -380 840 -380 {lab=vdd}
C {lab_pin.sym} 840 -380 0 1 {name=l32 sig_type=std_logic lab=vdd}
N 820 -230 840 -230 {lab=vss}
C {lab_pin.sym} 840 -230 0 1 {name=l33 sig_type=std_logic lab=vss}
N 820 -260 840 -260 {lab=vss}
C {lab_pin.sym} 840 -260 0 1 {name=l34 sig_type=std_logic lab=vss}
T {Filter} 1200 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -330 0 0 {name=MPFLT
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
T {filter: on only when s - s_b > |VTP|} 1240 -350 0 0 0.2 0.2 {}
N 1220 -300 1240 -300 {lab=q}
C {lab_pin.sym} 1240 -300 0 1 {name=l35 sig_type=std_logic lab=q}
N 1180 -330 1160 -330 {lab=s_b}
C {lab_pin.sym} 1160 -330 0 0 {name=l36 sig_type=std_logic lab=s_b}
N 1220 -360 1240 -360 {lab=s}
C {lab_pin.sym} 1240 -360 0 1 {name=l37 sig_type=std_logic lab=s}
N 1220 -330 1240 -330 {lab=vdd}
C {lab_pin.sym} 1240 -330 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -180 0 0 {name=MNFLT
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
T {filter: holds low while unresolved} 1240 -200 0 0 0.2 0.2 {}
N 1220 -210 1240 -210 {lab=q}
C {lab_pin.sym} 1240 -210 0 1 {name=l39 sig_type=std_logic lab=q}
N 1180 -180 1160 -180 {lab=s_b}
C {lab_pin.sym} 1160 -180 0 0 {name=l40 sig_type=std_logic lab=s_b}
N 1220 -150 1240 -150 {lab=vss}
C {lab_pin.sym} 1240 -150 0 1 {name=l41 sig_type=std_logic lab=vss}
N 1220 -180 1240 -180 {lab=vss}
C {lab_pin.sym} 1240 -180 0 1 {name=l42 sig_type=std_logic lab=vss}
