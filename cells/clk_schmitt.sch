v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
T {clk_schmitt.sch -- Schmitt input with buffered output} -400 -530 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -420 0 0 {name=p1 lab=in}
C {opin.sym} -400 -390 0 0 {name=p2 lab=out_b}
C {opin.sym} -400 -360 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -330 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=vss}
T {Schmitt inverter} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -380 0 0 {name=MPIN1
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
T {min: fast edge, long L costs crowbar downstream} 40 -400 0 0 0.2 0.2 {}
N 20 -410 40 -410 {lab=vdd}
C {lab_pin.sym} 40 -410 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -20 -380 -40 -380 {lab=in}
C {lab_pin.sym} -40 -380 0 0 {name=l2 sig_type=std_logic lab=in}
N 20 -380 40 -380 {lab=vdd}
C {lab_pin.sym} 40 -380 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 20 -350 20 -330 {lab=pmid}
N 20 -330 20 -310 {lab=pmid}
N 20 -330 50 -330 {lab=pmid}
C {lab_pin.sym} 50 -330 0 1 {name=l4 sig_type=std_logic lab=pmid}
C {sky130_fd_pr/pfet_01v8.sym} 0 -280 0 0 {name=MPIN2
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
T {min: fast edge, long L costs crowbar downstream} 40 -300 0 0 0.2 0.2 {}
N -20 -280 -40 -280 {lab=in}
C {lab_pin.sym} -40 -280 0 0 {name=l5 sig_type=std_logic lab=in}
N 20 -280 40 -280 {lab=vdd}
C {lab_pin.sym} 40 -280 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 20 -250 40 -250 {lab=out_b}
C {lab_pin.sym} 40 -250 0 1 {name=l7 sig_type=std_logic lab=out_b}
C {sky130_fd_pr/pfet_01v8.sym} 400 -330 0 0 {name=MPFB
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
T {min: hysteresis feedback} 440 -350 0 0 0.2 0.2 {}
N 420 -300 440 -300 {lab=vss}
C {lab_pin.sym} 440 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
N 380 -330 360 -330 {lab=out_b}
C {lab_pin.sym} 360 -330 0 0 {name=l9 sig_type=std_logic lab=out_b}
N 420 -360 440 -360 {lab=pmid}
C {lab_pin.sym} 440 -360 0 1 {name=l10 sig_type=std_logic lab=pmid}
N 420 -330 440 -330 {lab=vdd}
C {lab_pin.sym} 440 -330 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNIN2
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
T {min: fast edge, long L costs crowbar downstream} 40 -20 0 0 0.2 0.2 {}
N 20 -30 40 -30 {lab=out_b}
C {lab_pin.sym} 40 -30 0 1 {name=l12 sig_type=std_logic lab=out_b}
N -20 0 -40 0 {lab=in}
C {lab_pin.sym} -40 0 0 0 {name=l13 sig_type=std_logic lab=in}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 0 1 {name=l14 sig_type=std_logic lab=vss}
N 20 30 20 50 {lab=nmid}
N 20 50 20 70 {lab=nmid}
N 20 50 50 50 {lab=nmid}
C {lab_pin.sym} 50 50 0 1 {name=l15 sig_type=std_logic lab=nmid}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNIN1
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
T {min: fast edge, long L costs crowbar downstream} 40 80 0 0 0.2 0.2 {}
N -20 100 -40 100 {lab=in}
C {lab_pin.sym} -40 100 0 0 {name=l16 sig_type=std_logic lab=in}
N 20 100 40 100 {lab=vss}
C {lab_pin.sym} 40 100 0 1 {name=l17 sig_type=std_logic lab=vss}
N 20 130 40 130 {lab=vss}
C {lab_pin.sym} 40 130 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=MNFB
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
T {min: hysteresis feedback} 440 30 0 0 0.2 0.2 {}
N 420 20 440 20 {lab=vdd}
C {lab_pin.sym} 440 20 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 380 50 360 50 {lab=out_b}
C {lab_pin.sym} 360 50 0 0 {name=l20 sig_type=std_logic lab=out_b}
N 420 80 440 80 {lab=nmid}
C {lab_pin.sym} 440 80 0 1 {name=l21 sig_type=std_logic lab=nmid}
N 420 50 440 50 {lab=vss}
C {lab_pin.sym} 440 50 0 1 {name=l22 sig_type=std_logic lab=vss}
T {Output buffer} 800 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -380 0 0 {name=MPBUF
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
T {min: always toggles} 940 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -260 0 0 {name=MNBUF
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
T {min: always toggles} 940 -280 0 0 0.2 0.2 {}
N 880 -380 880 -320 {lab=out_b}
N 880 -320 880 -260 {lab=out_b}
N 840 -320 880 -320 {lab=out_b}
C {lab_pin.sym} 840 -320 0 0 {name=l23 sig_type=std_logic lab=out_b}
N 920 -350 920 -320 {lab=out}
N 920 -320 920 -290 {lab=out}
N 920 -320 960 -320 {lab=out}
C {lab_pin.sym} 960 -320 0 1 {name=l24 sig_type=std_logic lab=out}
N 920 -410 940 -410 {lab=vdd}
C {lab_pin.sym} 940 -410 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 920 -380 940 -380 {lab=vdd}
C {lab_pin.sym} 940 -380 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 920 -230 940 -230 {lab=vss}
C {lab_pin.sym} 940 -230 0 1 {name=l27 sig_type=std_logic lab=vss}
N 920 -260 940 -260 {lab=vss}
C {lab_pin.sym} 940 -260 0 1 {name=l28 sig_type=std_logic lab=vss}
