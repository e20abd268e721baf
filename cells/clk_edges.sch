v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
T {clk_edges.sch -- delayed clock and the two sampling windows} -400 -530 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -420 0 0 {name=p1 lab=ck}
C {ipin.sym} -400 -390 0 0 {name=p2 lab=ck_b}
C {opin.sym} -400 -360 0 0 {name=p3 lab=ckd}
C {opin.sym} -400 -330 0 0 {name=p4 lab=ckd_b}
C {opin.sym} -400 -300 0 0 {name=p5 lab=en_a}
C {opin.sym} -400 -270 0 0 {name=p6 lab=en_b}
C {iopin.sym} -400 -240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -210 0 0 {name=p8 lab=vss}
T {Delay} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -380 0 0 {name=MPD1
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
T {min: always toggles} 40 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -260 0 0 {name=MND1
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
T {min: always toggles} 40 -280 0 0 0.2 0.2 {}
N -20 -380 -20 -320 {lab=ck}
N -20 -320 -20 -260 {lab=ck}
N -60 -320 -20 -320 {lab=ck}
C {lab_pin.sym} -60 -320 0 0 {name=l1 sig_type=std_logic lab=ck}
N 20 -350 20 -320 {lab=ckd_b}
N 20 -320 20 -290 {lab=ckd_b}
N 20 -320 60 -320 {lab=ckd_b}
C {lab_pin.sym} 60 -320 0 1 {name=l2 sig_type=std_logic lab=ckd_b}
N 20 -410 40 -410 {lab=vdd}
C {lab_pin.sym} 40 -410 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 20 -380 40 -380 {lab=vdd}
C {lab_pin.sym} 40 -380 0 1 {name=l4 sig_type=std_logic lab=vdd}
N 20 -230 40 -230 {lab=vss}
C {lab_pin.sym} 40 -230 0 1 {name=l5 sig_type=std_logic lab=vss}
N 20 -260 40 -260 {lab=vss}
C {lab_pin.sym} 40 -260 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -380 0 0 {name=MPD2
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
T {min: always toggles} 340 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -260 0 0 {name=MND2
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
T {min: always toggles} 340 -280 0 0 0.2 0.2 {}
N 280 -380 280 -320 {lab=ckd_b}
N 280 -320 280 -260 {lab=ckd_b}
N 240 -320 280 -320 {lab=ckd_b}
C {lab_pin.sym} 240 -320 0 0 {name=l7 sig_type=std_logic lab=ckd_b}
N 320 -350 320 -320 {lab=ckd}
N 320 -320 320 -290 {lab=ckd}
N 320 -320 360 -320 {lab=ckd}
C {lab_pin.sym} 360 -320 0 1 {name=l8 sig_type=std_logic lab=ckd}
N 320 -410 340 -410 {lab=vdd}
C {lab_pin.sym} 340 -410 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 320 -380 340 -380 {lab=vdd}
C {lab_pin.sym} 340 -380 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 320 -230 340 -230 {lab=vss}
C {lab_pin.sym} 340 -230 0 1 {name=l11 sig_type=std_logic lab=vss}
N 320 -260 340 -260 {lab=vss}
C {lab_pin.sym} 340 -260 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Window A, open while clk low} 700 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -380 0 0 {name=MPA1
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
T {min: sample A open while clk low} 740 -400 0 0 0.2 0.2 {}
N 720 -410 740 -410 {lab=vdd}
C {lab_pin.sym} 740 -410 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 680 -380 660 -380 {lab=ck}
C {lab_pin.sym} 660 -380 0 0 {name=l14 sig_type=std_logic lab=ck}
N 720 -380 740 -380 {lab=vdd}
C {lab_pin.sym} 740 -380 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 720 -350 720 -330 {lab=mid_a}
N 720 -330 720 -310 {lab=mid_a}
N 720 -330 750 -330 {lab=mid_a}
C {lab_pin.sym} 750 -330 0 1 {name=l16 sig_type=std_logic lab=mid_a}
C {sky130_fd_pr/pfet_01v8.sym} 700 -280 0 0 {name=MPA2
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
T {min: sample A open while clk low} 740 -300 0 0 0.2 0.2 {}
N 680 -280 660 -280 {lab=ckd}
C {lab_pin.sym} 660 -280 0 0 {name=l17 sig_type=std_logic lab=ckd}
N 720 -280 740 -280 {lab=vdd}
C {lab_pin.sym} 740 -280 0 1 {name=l18 sig_type=std_logic lab=vdd}
N 720 -250 740 -250 {lab=en_a}
C {lab_pin.sym} 740 -250 0 1 {name=l19 sig_type=std_logic lab=en_a}
C {sky130_fd_pr/nfet_01v8.sym} 700 -140 0 0 {name=MNA1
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
T {min: sample A open while clk low} 740 -160 0 0 0.2 0.2 {}
N 720 -170 740 -170 {lab=en_a}
C {lab_pin.sym} 740 -170 0 1 {name=l20 sig_type=std_logic lab=en_a}
N 680 -140 660 -140 {lab=ck}
C {lab_pin.sym} 660 -140 0 0 {name=l21 sig_type=std_logic lab=ck}
N 720 -110 740 -110 {lab=vss}
C {lab_pin.sym} 740 -110 0 1 {name=l22 sig_type=std_logic lab=vss}
N 720 -140 740 -140 {lab=vss}
C {lab_pin.sym} 740 -140 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -20 0 0 {name=MNA2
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
T {min: sample A open while clk low} 740 -40 0 0 0.2 0.2 {}
N 720 -50 740 -50 {lab=en_a}
C {lab_pin.sym} 740 -50 0 1 {name=l24 sig_type=std_logic lab=en_a}
N 680 -20 660 -20 {lab=ckd}
C {lab_pin.sym} 660 -20 0 0 {name=l25 sig_type=std_logic lab=ckd}
N 720 10 740 10 {lab=vss}
C {lab_pin.sym} 740 10 0 1 {name=l26 sig_type=std_logic lab=vss}
N 720 -20 740 -20 {lab=vss}
C {lab_pin.sym} 740 -20 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 120 0 0 {name=MNCA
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
T {0.5/0.5u: holds mid_a within its rails} 740 100 0 0 0.2 0.2 {}
N 720 90 740 90 {lab=vss}
C {lab_pin.sym} 740 90 0 1 {name=l28 sig_type=std_logic lab=vss}
N 680 120 660 120 {lab=mid_a}
C {lab_pin.sym} 660 120 0 0 {name=l29 sig_type=std_logic lab=mid_a}
N 720 150 740 150 {lab=vss}
C {lab_pin.sym} 740 150 0 1 {name=l30 sig_type=std_logic lab=vss}
N 720 120 740 120 {lab=vss}
C {lab_pin.sym} 740 120 0 1 {name=l31 sig_type=std_logic lab=vss}
T {Window B, open while clk high} 1200 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -380 0 0 {name=MPB1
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
T {min: sample B open while clk high} 1240 -400 0 0 0.2 0.2 {}
N 1220 -410 1240 -410 {lab=vdd}
C {lab_pin.sym} 1240 -410 0 1 {name=l32 sig_type=std_logic lab=vdd}
N 1180 -380 1160 -380 {lab=ck_b}
C {lab_pin.sym} 1160 -380 0 0 {name=l33 sig_type=std_logic lab=ck_b}
N 1220 -380 1240 -380 {lab=vdd}
C {lab_pin.sym} 1240 -380 0 1 {name=l34 sig_type=std_logic lab=vdd}
N 1220 -350 1220 -330 {lab=mid_b}
N 1220 -330 1220 -310 {lab=mid_b}
N 1220 -330 1250 -330 {lab=mid_b}
C {lab_pin.sym} 1250 -330 0 1 {name=l35 sig_type=std_logic lab=mid_b}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -280 0 0 {name=MPB2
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
T {min: sample B open while clk high} 1240 -300 0 0 0.2 0.2 {}
N 1180 -280 1160 -280 {lab=ckd_b}
C {lab_pin.sym} 1160 -280 0 0 {name=l36 sig_type=std_logic lab=ckd_b}
N 1220 -280 1240 -280 {lab=vdd}
C {lab_pin.sym} 1240 -280 0 1 {name=l37 sig_type=std_logic lab=vdd}
N 1220 -250 1240 -250 {lab=en_b}
C {lab_pin.sym} 1240 -250 0 1 {name=l38 sig_type=std_logic lab=en_b}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -140 0 0 {name=MNB1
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
T {min: sample B open while clk high} 1240 -160 0 0 0.2 0.2 {}
N 1220 -170 1240 -170 {lab=en_b}
C {lab_pin.sym} 1240 -170 0 1 {name=l39 sig_type=std_logic lab=en_b}
N 1180 -140 1160 -140 {lab=ck_b}
C {lab_pin.sym} 1160 -140 0 0 {name=l40 sig_type=std_logic lab=ck_b}
N 1220 -110 1240 -110 {lab=vss}
C {lab_pin.sym} 1240 -110 0 1 {name=l41 sig_type=std_logic lab=vss}
N 1220 -140 1240 -140 {lab=vss}
C {lab_pin.sym} 1240 -140 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -20 0 0 {name=MNB2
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
T {min: sample B open while clk high} 1240 -40 0 0 0.2 0.2 {}
N 1220 -50 1240 -50 {lab=en_b}
C {lab_pin.sym} 1240 -50 0 1 {name=l43 sig_type=std_logic lab=en_b}
N 1180 -20 1160 -20 {lab=ckd_b}
C {lab_pin.sym} 1160 -20 0 0 {name=l44 sig_type=std_logic lab=ckd_b}
N 1220 10 1240 10 {lab=vss}
C {lab_pin.sym} 1240 10 0 1 {name=l45 sig_type=std_logic lab=vss}
N 1220 -20 1240 -20 {lab=vss}
C {lab_pin.sym} 1240 -20 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=MNCB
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
T {0.5/0.5u: holds mid_b within its rails} 1240 100 0 0 0.2 0.2 {}
N 1220 90 1240 90 {lab=vss}
C {lab_pin.sym} 1240 90 0 1 {name=l47 sig_type=std_logic lab=vss}
N 1180 120 1160 120 {lab=mid_b}
C {lab_pin.sym} 1160 120 0 0 {name=l48 sig_type=std_logic lab=mid_b}
N 1220 150 1240 150 {lab=vss}
C {lab_pin.sym} 1240 150 0 1 {name=l49 sig_type=std_logic lab=vss}
N 1220 120 1240 120 {lab=vss}
C {lab_pin.sym} 1240 120 0 1 {name=l50 sig_type=std_logic lab=vss}
