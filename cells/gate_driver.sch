v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
T {gate_driver.sch -- clk1 and clk2 driver for the gate MIMs} -400 -530 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -420 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -390 0 0 {name=p2 lab=b}
C {opin.sym} -400 -360 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -330 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=vss}
T {Phase gate, x = a nand b} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -330 0 0 {name=MPNA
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
T {min: phase gate} 40 -350 0 0 0.2 0.2 {}
N 20 -300 40 -300 {lab=x}
C {lab_pin.sym} 40 -300 0 1 {name=l1 sig_type=std_logic lab=x}
N -20 -330 -40 -330 {lab=a}
C {lab_pin.sym} -40 -330 0 0 {name=l2 sig_type=std_logic lab=a}
N 20 -360 40 -360 {lab=vdd}
C {lab_pin.sym} 40 -360 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 20 -330 40 -330 {lab=vdd}
C {lab_pin.sym} 40 -330 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 -330 0 0 {name=MPNB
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
T {min: phase gate} 290 -350 0 0 0.2 0.2 {}
N 270 -300 290 -300 {lab=x}
C {lab_pin.sym} 290 -300 0 1 {name=l5 sig_type=std_logic lab=x}
N 230 -330 210 -330 {lab=b}
C {lab_pin.sym} 210 -330 0 0 {name=l6 sig_type=std_logic lab=b}
N 270 -360 290 -360 {lab=vdd}
C {lab_pin.sym} 290 -360 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 270 -330 290 -330 {lab=vdd}
C {lab_pin.sym} 290 -330 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=MNNA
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
T {min: phase gate} 40 -200 0 0 0.2 0.2 {}
N 20 -210 40 -210 {lab=x}
C {lab_pin.sym} 40 -210 0 1 {name=l9 sig_type=std_logic lab=x}
N -20 -180 -40 -180 {lab=a}
C {lab_pin.sym} -40 -180 0 0 {name=l10 sig_type=std_logic lab=a}
N 20 -180 40 -180 {lab=vss}
C {lab_pin.sym} 40 -180 0 1 {name=l11 sig_type=std_logic lab=vss}
N 20 -150 20 -130 {lab=mid}
N 20 -130 20 -110 {lab=mid}
N 20 -130 50 -130 {lab=mid}
C {lab_pin.sym} 50 -130 0 1 {name=l12 sig_type=std_logic lab=mid}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MNNB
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
T {min: phase gate} 40 -100 0 0 0.2 0.2 {}
N -20 -80 -40 -80 {lab=b}
C {lab_pin.sym} -40 -80 0 0 {name=l13 sig_type=std_logic lab=b}
N 20 -80 40 -80 {lab=vss}
C {lab_pin.sym} 40 -80 0 1 {name=l14 sig_type=std_logic lab=vss}
N 20 -50 40 -50 {lab=vss}
C {lab_pin.sym} 40 -50 0 1 {name=l15 sig_type=std_logic lab=vss}
T {Pre-driver and output} 600 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -540 0 0 {name=MPLIM
L=3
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
T {L 3u, always on: slow rise of y} 640 -560 0 0 0.2 0.2 {}
N 580 -540 560 -540 {lab=vss}
C {lab_pin.sym} 560 -540 0 0 {name=l28 sig_type=std_logic lab=vss}
N 620 -570 640 -570 {lab=vdd}
C {lab_pin.sym} 640 -570 0 1 {name=l29 sig_type=std_logic lab=vdd}
N 620 -540 640 -540 {lab=vdd}
C {lab_pin.sym} 640 -540 0 1 {name=l30 sig_type=std_logic lab=vdd}
N 620 -510 620 -410 {lab=ys}
N 620 -460 660 -460 {lab=ys}
C {lab_pin.sym} 660 -460 0 1 {name=l31 sig_type=std_logic lab=ys}
C {sky130_fd_pr/pfet_01v8.sym} 600 -380 0 0 {name=MPPRE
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
T {L 0.15u: little channel charge into y} 640 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -260 0 0 {name=MNPRE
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
T {L 0.15u: little channel charge into y} 640 -280 0 0 0.2 0.2 {}
N 580 -380 580 -320 {lab=x}
N 580 -320 580 -260 {lab=x}
N 540 -320 580 -320 {lab=x}
C {lab_pin.sym} 540 -320 0 0 {name=l16 sig_type=std_logic lab=x}
N 620 -350 620 -320 {lab=y}
N 620 -320 620 -290 {lab=y}
N 620 -320 660 -320 {lab=y}
C {lab_pin.sym} 660 -320 0 1 {name=l17 sig_type=std_logic lab=y}
N 620 -380 640 -380 {lab=vdd}
C {lab_pin.sym} 640 -380 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 620 -230 640 -230 {lab=vss}
C {lab_pin.sym} 640 -230 0 1 {name=l20 sig_type=std_logic lab=vss}
N 620 -260 640 -260 {lab=vss}
C {lab_pin.sym} 640 -260 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 760 -120 0 0 {name=MPCAP
L=1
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
T {0.6x1u gate on y: delay with MPLIM, damps kicks} 800 -140 0 0 0.2 0.2 {}
N 740 -120 720 -120 {lab=y}
C {lab_pin.sym} 720 -120 0 0 {name=l32 sig_type=std_logic lab=y}
N 780 -150 800 -150 {lab=vdd}
C {lab_pin.sym} 800 -150 0 1 {name=l33 sig_type=std_logic lab=vdd}
N 780 -120 800 -120 {lab=vdd}
C {lab_pin.sym} 800 -120 0 1 {name=l34 sig_type=std_logic lab=vdd}
N 780 -90 800 -90 {lab=vdd}
C {lab_pin.sym} 800 -90 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -380 0 0 {name=MPOUT
L=0.15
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
T {Wp 2u: 0.41 pF gate cap} 940 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -260 0 0 {name=MNOUT
L=0.15
W=0.8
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
T {Wn 0.8u: 0.41 pF gate cap} 940 -280 0 0 0.2 0.2 {}
N 880 -380 880 -320 {lab=y}
N 880 -320 880 -260 {lab=y}
N 840 -320 880 -320 {lab=y}
C {lab_pin.sym} 840 -320 0 0 {name=l22 sig_type=std_logic lab=y}
N 920 -350 920 -320 {lab=out}
N 920 -320 920 -290 {lab=out}
N 920 -320 960 -320 {lab=out}
C {lab_pin.sym} 960 -320 0 1 {name=l23 sig_type=std_logic lab=out}
N 920 -410 940 -410 {lab=vdd}
C {lab_pin.sym} 940 -410 0 1 {name=l24 sig_type=std_logic lab=vdd}
N 920 -380 940 -380 {lab=vdd}
C {lab_pin.sym} 940 -380 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 920 -230 940 -230 {lab=vss}
C {lab_pin.sym} 940 -230 0 1 {name=l26 sig_type=std_logic lab=vss}
N 920 -260 940 -260 {lab=vss}
C {lab_pin.sym} 940 -260 0 1 {name=l27 sig_type=std_logic lab=vss}
