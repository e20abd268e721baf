v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
T {pump_driver.sch -- split-drive pump clock and n-well follower clock} -400 -530 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -420 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -390 0 0 {name=p2 lab=b}
C {opin.sym} -400 -360 0 0 {name=p3 lab=out}
C {opin.sym} -400 -300 0 0 {name=p5 lab=wg}
C {iopin.sym} -400 -270 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p7 lab=vss}
T {Phase gate, x = a nor b} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -380 0 0 {name=MPNA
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
T {min: phase gate} 40 -400 0 0 0.2 0.2 {}
N 20 -410 40 -410 {lab=vdd}
C {lab_pin.sym} 40 -410 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -20 -380 -40 -380 {lab=a}
C {lab_pin.sym} -40 -380 0 0 {name=l2 sig_type=std_logic lab=a}
N 20 -380 40 -380 {lab=vdd}
C {lab_pin.sym} 40 -380 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 20 -350 20 -330 {lab=mid}
N 20 -330 20 -310 {lab=mid}
N 20 -330 50 -330 {lab=mid}
C {lab_pin.sym} 50 -330 0 1 {name=l4 sig_type=std_logic lab=mid}
C {sky130_fd_pr/pfet_01v8.sym} 0 -280 0 0 {name=MPNB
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
T {min: phase gate} 40 -300 0 0 0.2 0.2 {}
N -20 -280 -40 -280 {lab=b}
C {lab_pin.sym} -40 -280 0 0 {name=l5 sig_type=std_logic lab=b}
N 20 -280 40 -280 {lab=vdd}
C {lab_pin.sym} 40 -280 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 20 -250 40 -250 {lab=x}
C {lab_pin.sym} 40 -250 0 1 {name=l7 sig_type=std_logic lab=x}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MNNA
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
T {min: phase gate} 40 -160 0 0 0.2 0.2 {}
N 20 -170 40 -170 {lab=x}
C {lab_pin.sym} 40 -170 0 1 {name=l8 sig_type=std_logic lab=x}
N -20 -140 -40 -140 {lab=a}
C {lab_pin.sym} -40 -140 0 0 {name=l9 sig_type=std_logic lab=a}
N 20 -110 40 -110 {lab=vss}
C {lab_pin.sym} 40 -110 0 1 {name=l10 sig_type=std_logic lab=vss}
N 20 -140 40 -140 {lab=vss}
C {lab_pin.sym} 40 -140 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 -140 0 0 {name=MNNB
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
T {min: phase gate} 290 -160 0 0 0.2 0.2 {}
N 270 -170 290 -170 {lab=x}
C {lab_pin.sym} 290 -170 0 1 {name=l12 sig_type=std_logic lab=x}
N 230 -140 210 -140 {lab=b}
C {lab_pin.sym} 210 -140 0 0 {name=l13 sig_type=std_logic lab=b}
N 270 -110 290 -110 {lab=vss}
C {lab_pin.sym} 290 -110 0 1 {name=l14 sig_type=std_logic lab=vss}
N 270 -140 290 -140 {lab=vss}
C {lab_pin.sym} 290 -140 0 1 {name=l15 sig_type=std_logic lab=vss}
T {Split drive} 600 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -380 0 0 {name=MPOFF
L=0.15
W=4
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
T {W 4u: wg rises soon after x falls} 640 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -260 0 0 {name=MNPON
L=2.5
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
T {L 2.5u: wg falls as the output rises} 640 -280 0 0 0.2 0.2 {}
N 580 -380 580 -320 {lab=x}
N 580 -320 580 -260 {lab=x}
N 540 -320 580 -320 {lab=x}
C {lab_pin.sym} 540 -320 0 0 {name=l16 sig_type=std_logic lab=x}
N 620 -350 620 -320 {lab=gp}
N 620 -320 620 -290 {lab=gp}
N 620 -320 660 -320 {lab=gp}
C {lab_pin.sym} 660 -320 0 1 {name=l17 sig_type=std_logic lab=gp}
N 620 -410 640 -410 {lab=vdd}
C {lab_pin.sym} 640 -410 0 1 {name=l18 sig_type=std_logic lab=vdd}
N 620 -380 640 -380 {lab=vdd}
C {lab_pin.sym} 640 -380 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 620 -230 640 -230 {lab=vss}
C {lab_pin.sym} 640 -230 0 1 {name=l20 sig_type=std_logic lab=vss}
N 620 -260 640 -260 {lab=vss}
C {lab_pin.sym} 640 -260 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MPNON
L=1.5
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
T {L 1.5u: NMOS turns on as the output falls} 640 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 20 0 0 {name=MNOFF
L=0.15
W=1.5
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
T {W 1.5u: kn rises soon after x rises} 640 0 0 0 0.2 0.2 {}
N 580 -100 580 -40 {lab=x}
N 580 -40 580 20 {lab=x}
N 540 -40 580 -40 {lab=x}
C {lab_pin.sym} 540 -40 0 0 {name=l22 sig_type=std_logic lab=x}
N 620 -70 620 -40 {lab=gn}
N 620 -40 620 -10 {lab=gn}
N 620 -40 660 -40 {lab=gn}
C {lab_pin.sym} 660 -40 0 1 {name=l23 sig_type=std_logic lab=gn}
N 620 -130 640 -130 {lab=vdd}
C {lab_pin.sym} 640 -130 0 1 {name=l24 sig_type=std_logic lab=vdd}
N 620 -100 640 -100 {lab=vdd}
C {lab_pin.sym} 640 -100 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 620 50 640 50 {lab=vss}
C {lab_pin.sym} 640 50 0 1 {name=l26 sig_type=std_logic lab=vss}
N 620 20 640 20 {lab=vss}
C {lab_pin.sym} 640 20 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -330 0 0 {name=MPOUT
L=0.15
W=20
nf=4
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
T {Wp 20u: 4.1 pF pump cap} 1040 -350 0 0 0.2 0.2 {}
N 1020 -300 1040 -300 {lab=out}
C {lab_pin.sym} 1040 -300 0 1 {name=l28 sig_type=std_logic lab=out}
N 980 -330 960 -330 {lab=go}
C {lab_pin.sym} 960 -330 0 0 {name=l29 sig_type=std_logic lab=go}
N 1020 -360 1040 -360 {lab=vdd}
C {lab_pin.sym} 1040 -360 0 1 {name=l30 sig_type=std_logic lab=vdd}
N 1020 -330 1040 -330 {lab=vdd}
C {lab_pin.sym} 1040 -330 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -180 0 0 {name=MNOUT
L=0.15
W=8
nf=4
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
T {Wn 8u: 4.1 pF pump cap} 1040 -200 0 0 0.2 0.2 {}
N 1020 -210 1040 -210 {lab=out}
C {lab_pin.sym} 1040 -210 0 1 {name=l32 sig_type=std_logic lab=out}
N 980 -180 960 -180 {lab=gno}
C {lab_pin.sym} 960 -180 0 0 {name=l33 sig_type=std_logic lab=gno}
N 1020 -150 1040 -150 {lab=vss}
C {lab_pin.sym} 1040 -150 0 1 {name=l34 sig_type=std_logic lab=vss}
N 1020 -180 1040 -180 {lab=vss}
C {lab_pin.sym} 1040 -180 0 1 {name=l35 sig_type=std_logic lab=vss}
T {Follower clocks} 1400 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -380 0 0 {name=MPFK
L=1.0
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
T {low threshold, L 1u PMOS} 1440 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -260 0 0 {name=MNFK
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
model=nfet_01v8
spiceprefix=X
}
T {kn falls as the output NMOS turns on} 1440 -280 0 0 0.2 0.2 {}
N 1380 -380 1380 -320 {lab=gn}
N 1380 -320 1380 -260 {lab=gn}
N 1340 -320 1380 -320 {lab=gn}
C {lab_pin.sym} 1340 -320 0 0 {name=l36 sig_type=std_logic lab=gn}
N 1420 -350 1420 -320 {lab=kn}
N 1420 -320 1420 -290 {lab=kn}
N 1420 -320 1460 -320 {lab=kn}
C {lab_pin.sym} 1460 -320 0 1 {name=l37 sig_type=std_logic lab=kn}
N 1420 -410 1440 -410 {lab=vdd}
C {lab_pin.sym} 1440 -410 0 1 {name=l38 sig_type=std_logic lab=vdd}
N 1420 -380 1440 -380 {lab=vdd}
C {lab_pin.sym} 1440 -380 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 1420 -230 1440 -230 {lab=vss}
C {lab_pin.sym} 1440 -230 0 1 {name=l40 sig_type=std_logic lab=vss}
N 1420 -260 1440 -260 {lab=vss}
C {lab_pin.sym} 1440 -260 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=MPWK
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
T {wg falls as the output PMOS turns on} 1440 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 20 0 0 {name=MNWK
L=1.0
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
T {high threshold, L 1u NMOS} 1440 0 0 0 0.2 0.2 {}
N 1380 -100 1380 -40 {lab=gp}
N 1380 -40 1380 20 {lab=gp}
N 1340 -40 1380 -40 {lab=gp}
C {lab_pin.sym} 1340 -40 0 0 {name=l48 sig_type=std_logic lab=gp}
N 1420 -70 1420 -40 {lab=kp}
N 1420 -40 1420 -10 {lab=kp}
N 1420 -40 1460 -40 {lab=kp}
C {lab_pin.sym} 1460 -40 0 1 {name=l49 sig_type=std_logic lab=kp}
N 1420 -130 1440 -130 {lab=vdd}
C {lab_pin.sym} 1440 -130 0 1 {name=l50 sig_type=std_logic lab=vdd}
N 1420 -100 1440 -100 {lab=vdd}
C {lab_pin.sym} 1440 -100 0 1 {name=l51 sig_type=std_logic lab=vdd}
N 1420 50 1440 50 {lab=vss}
C {lab_pin.sym} 1440 50 0 1 {name=l52 sig_type=std_logic lab=vss}
N 1420 20 1440 20 {lab=vss}
C {lab_pin.sym} 1440 20 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -100 0 0 {name=MPWD
L=0.15
W=4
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
T {W 4/2u: 0.29 pF follower MIM} 1740 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 20 0 0 {name=MNWD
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
model=nfet_01v8
spiceprefix=X
}
T {W 4/2u: 0.29 pF follower MIM} 1740 0 0 0 0.2 0.2 {}
N 1680 -100 1680 -40 {lab=kp}
N 1680 -40 1680 20 {lab=kp}
N 1640 -40 1680 -40 {lab=kp}
C {lab_pin.sym} 1640 -40 0 0 {name=l54 sig_type=std_logic lab=kp}
N 1720 -70 1720 -40 {lab=wg}
N 1720 -40 1720 -10 {lab=wg}
N 1720 -40 1760 -40 {lab=wg}
C {lab_pin.sym} 1760 -40 0 1 {name=l55 sig_type=std_logic lab=wg}
N 1720 -130 1740 -130 {lab=vdd}
C {lab_pin.sym} 1740 -130 0 1 {name=l56 sig_type=std_logic lab=vdd}
N 1720 -100 1740 -100 {lab=vdd}
C {lab_pin.sym} 1740 -100 0 1 {name=l57 sig_type=std_logic lab=vdd}
N 1720 50 1740 50 {lab=vss}
C {lab_pin.sym} 1740 50 0 1 {name=l58 sig_type=std_logic lab=vss}
N 1720 20 1740 20 {lab=vss}
C {lab_pin.sym} 1740 20 0 1 {name=l59 sig_type=std_logic lab=vss}
T {Output PMOS gate, held on until the NMOS conducts} 600 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 280 0 0 {name=MPGOX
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
T {W 1u: off as x rises} 640 260 0 0 0.2 0.2 {}
N 580 280 560 280 {lab=x}
C {lab_pin.sym} 560 280 0 0 {name=l61 sig_type=std_logic lab=x}
N 620 250 640 250 {lab=vdd}
C {lab_pin.sym} 640 250 0 1 {name=l62 sig_type=std_logic lab=vdd}
N 620 280 640 280 {lab=vdd}
C {lab_pin.sym} 640 280 0 1 {name=l63 sig_type=std_logic lab=vdd}
N 620 310 640 310 {lab=gos}
C {lab_pin.sym} 640 310 0 1 {name=l64 sig_type=std_logic lab=gos}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MPGOK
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
T {gate kno: PMOS off once the NMOS conducts} 640 380 0 0 0.2 0.2 {}
N 580 400 560 400 {lab=kno}
C {lab_pin.sym} 560 400 0 0 {name=l65 sig_type=std_logic lab=kno}
N 620 370 640 370 {lab=gos}
C {lab_pin.sym} 640 370 0 1 {name=l66 sig_type=std_logic lab=gos}
N 620 400 640 400 {lab=vdd}
C {lab_pin.sym} 640 400 0 1 {name=l67 sig_type=std_logic lab=vdd}
N 620 430 640 430 {lab=go}
C {lab_pin.sym} 640 430 0 1 {name=l68 sig_type=std_logic lab=go}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MNGO
L=2.5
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
T {L 2.5u, as MNPON: PMOS turns on over 1 ns} 640 500 0 0 0.2 0.2 {}
N 580 520 560 520 {lab=x}
C {lab_pin.sym} 560 520 0 0 {name=l69 sig_type=std_logic lab=x}
N 620 490 640 490 {lab=go}
C {lab_pin.sym} 640 490 0 1 {name=l70 sig_type=std_logic lab=go}
N 620 520 640 520 {lab=vss}
C {lab_pin.sym} 640 520 0 1 {name=l71 sig_type=std_logic lab=vss}
N 620 550 640 550 {lab=vss}
C {lab_pin.sym} 640 550 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 640 0 0 {name=MNGOD
L=1.25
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
T {L 1.25u dummy on gp: cancels the charge MNGO leaves on go} 640 620 0 0 0.2 0.2 {}
N 580 640 560 640 {lab=gp}
C {lab_pin.sym} 560 640 0 0 {name=l73 sig_type=std_logic lab=gp}
N 620 610 640 610 {lab=go}
C {lab_pin.sym} 640 610 0 1 {name=l74 sig_type=std_logic lab=go}
N 620 640 640 640 {lab=vss}
C {lab_pin.sym} 640 640 0 1 {name=l75 sig_type=std_logic lab=vss}
N 620 670 640 670 {lab=go}
C {lab_pin.sym} 640 670 0 1 {name=l76 sig_type=std_logic lab=go}
C {sky130_fd_pr/pfet_01v8.sym} 1000 280 0 0 {name=MPREP
L=0.15
W=14
nf=4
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
T {W 14u: wg falls with the output rise, as before} 1040 260 0 0 0.2 0.2 {}
N 980 280 960 280 {lab=gp}
C {lab_pin.sym} 960 280 0 0 {name=l77 sig_type=std_logic lab=gp}
N 1020 250 1040 250 {lab=vdd}
C {lab_pin.sym} 1040 250 0 1 {name=l78 sig_type=std_logic lab=vdd}
N 1020 280 1040 280 {lab=vdd}
C {lab_pin.sym} 1040 280 0 1 {name=l79 sig_type=std_logic lab=vdd}
N 1020 310 1040 310 {lab=vdd}
C {lab_pin.sym} 1040 310 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {Output NMOS gate, held on until kn has risen} 600 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 840 0 0 {name=MPGNO
L=1.5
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
T {L 1.5u, as MPNON: NMOS turns on over 1 ns} 640 820 0 0 0.2 0.2 {}
N 580 840 560 840 {lab=x}
C {lab_pin.sym} 560 840 0 0 {name=l81 sig_type=std_logic lab=x}
N 620 810 640 810 {lab=vdd}
C {lab_pin.sym} 640 810 0 1 {name=l82 sig_type=std_logic lab=vdd}
N 620 840 640 840 {lab=vdd}
C {lab_pin.sym} 640 840 0 1 {name=l83 sig_type=std_logic lab=vdd}
N 620 870 640 870 {lab=gno}
C {lab_pin.sym} 640 870 0 1 {name=l84 sig_type=std_logic lab=gno}
C {sky130_fd_pr/pfet_01v8.sym} 600 960 0 0 {name=MPGNOD
L=0.75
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
T {L 0.75u dummy on gn: cancels the charge MPGNO leaves on gno} 640 940 0 0 0.2 0.2 {}
N 580 960 560 960 {lab=gn}
C {lab_pin.sym} 560 960 0 0 {name=l85 sig_type=std_logic lab=gn}
N 620 930 640 930 {lab=gno}
C {lab_pin.sym} 640 930 0 1 {name=l86 sig_type=std_logic lab=gno}
N 620 960 640 960 {lab=vdd}
C {lab_pin.sym} 640 960 0 1 {name=l87 sig_type=std_logic lab=vdd}
N 620 990 640 990 {lab=gno}
C {lab_pin.sym} 640 990 0 1 {name=l88 sig_type=std_logic lab=gno}
C {sky130_fd_pr/nfet_01v8.sym} 600 1080 0 0 {name=MNGNOX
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
T {min: off as x falls} 640 1060 0 0 0.2 0.2 {}
N 580 1080 560 1080 {lab=x}
C {lab_pin.sym} 560 1080 0 0 {name=l89 sig_type=std_logic lab=x}
N 620 1050 640 1050 {lab=gno}
C {lab_pin.sym} 640 1050 0 1 {name=l90 sig_type=std_logic lab=gno}
N 620 1080 640 1080 {lab=vss}
C {lab_pin.sym} 640 1080 0 1 {name=l91 sig_type=std_logic lab=vss}
N 620 1110 640 1110 {lab=gnom}
C {lab_pin.sym} 640 1110 0 1 {name=l92 sig_type=std_logic lab=gnom}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MNGNOK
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
T {gate kn: NMOS off once kn has risen} 640 1180 0 0 0.2 0.2 {}
N 580 1200 560 1200 {lab=kn}
C {lab_pin.sym} 560 1200 0 0 {name=l93 sig_type=std_logic lab=kn}
N 620 1170 640 1170 {lab=gnom}
C {lab_pin.sym} 640 1170 0 1 {name=l94 sig_type=std_logic lab=gnom}
N 620 1200 640 1200 {lab=vss}
C {lab_pin.sym} 640 1200 0 1 {name=l95 sig_type=std_logic lab=vss}
N 620 1230 640 1230 {lab=vss}
C {lab_pin.sym} 640 1230 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 840 0 0 {name=MNREP
L=0.15
W=6
nf=4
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
T {W 6u, near MNOUT: gn keeps its load and timing} 1040 820 0 0 0.2 0.2 {}
N 980 840 960 840 {lab=gn}
C {lab_pin.sym} 960 840 0 0 {name=l97 sig_type=std_logic lab=gn}
N 1020 810 1040 810 {lab=vss}
C {lab_pin.sym} 1040 810 0 1 {name=l98 sig_type=std_logic lab=vss}
N 1020 840 1040 840 {lab=vss}
C {lab_pin.sym} 1040 840 0 1 {name=l99 sig_type=std_logic lab=vss}
N 1020 870 1040 870 {lab=vss}
C {lab_pin.sym} 1040 870 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1080 0 0 {name=MPKNO
L=1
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
T {L 1u: kno falls as the NMOS starts to conduct} 1040 1060 0 0 0.2 0.2 {}
N 980 1080 960 1080 {lab=gno}
C {lab_pin.sym} 960 1080 0 0 {name=l101 sig_type=std_logic lab=gno}
N 1020 1050 1040 1050 {lab=vdd}
C {lab_pin.sym} 1040 1050 0 1 {name=l102 sig_type=std_logic lab=vdd}
N 1020 1080 1040 1080 {lab=vdd}
C {lab_pin.sym} 1040 1080 0 1 {name=l103 sig_type=std_logic lab=vdd}
N 1020 1110 1040 1110 {lab=kno}
C {lab_pin.sym} 1040 1110 0 1 {name=l104 sig_type=std_logic lab=kno}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MNKNO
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
model=nfet_01v8
spiceprefix=X
}
T {W 1u: low threshold} 1040 1180 0 0 0.2 0.2 {}
N 980 1200 960 1200 {lab=gno}
C {lab_pin.sym} 960 1200 0 0 {name=l105 sig_type=std_logic lab=gno}
N 1020 1170 1040 1170 {lab=kno}
C {lab_pin.sym} 1040 1170 0 1 {name=l106 sig_type=std_logic lab=kno}
N 1020 1200 1040 1200 {lab=vss}
C {lab_pin.sym} 1040 1200 0 1 {name=l107 sig_type=std_logic lab=vss}
N 1020 1230 1040 1230 {lab=vss}
C {lab_pin.sym} 1040 1230 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -380 0 0 {name=MNCMID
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
T {0.5/0.5u: holds mid within its rails} 2140 -400 0 0 0.2 0.2 {}
N 2120 -410 2140 -410 {lab=vss}
C {lab_pin.sym} 2140 -410 0 1 {name=l901 sig_type=std_logic lab=vss}
N 2080 -380 2060 -380 {lab=mid}
C {lab_pin.sym} 2060 -380 0 0 {name=l902 sig_type=std_logic lab=mid}
N 2120 -350 2140 -350 {lab=vss}
C {lab_pin.sym} 2140 -350 0 1 {name=l903 sig_type=std_logic lab=vss}
N 2120 -380 2140 -380 {lab=vss}
C {lab_pin.sym} 2140 -380 0 1 {name=l904 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -230 0 0 {name=MNCGOS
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
T {0.5/0.5u: holds gos within its rails} 2140 -250 0 0 0.2 0.2 {}
N 2120 -260 2140 -260 {lab=vss}
C {lab_pin.sym} 2140 -260 0 1 {name=l905 sig_type=std_logic lab=vss}
N 2080 -230 2060 -230 {lab=gos}
C {lab_pin.sym} 2060 -230 0 0 {name=l906 sig_type=std_logic lab=gos}
N 2120 -200 2140 -200 {lab=vss}
C {lab_pin.sym} 2140 -200 0 1 {name=l907 sig_type=std_logic lab=vss}
N 2120 -230 2140 -230 {lab=vss}
C {lab_pin.sym} 2140 -230 0 1 {name=l908 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -80 0 0 {name=MPCGNOM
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
T {0.5/0.5u: holds gnom within its rails} 2140 -100 0 0 0.2 0.2 {}
N 2120 -50 2140 -50 {lab=vdd}
C {lab_pin.sym} 2140 -50 0 1 {name=l909 sig_type=std_logic lab=vdd}
N 2080 -80 2060 -80 {lab=gnom}
C {lab_pin.sym} 2060 -80 0 0 {name=l910 sig_type=std_logic lab=gnom}
N 2120 -110 2140 -110 {lab=vdd}
C {lab_pin.sym} 2140 -110 0 1 {name=l911 sig_type=std_logic lab=vdd}
N 2120 -80 2140 -80 {lab=vdd}
C {lab_pin.sym} 2140 -80 0 1 {name=l912 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 70 0 0 {name=MPCKN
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
model=pfet_01v8
spiceprefix=X
}
T {1/0.5u: holds kn within its rails} 2140 50 0 0 0.2 0.2 {}
N 2120 100 2140 100 {lab=vdd}
C {lab_pin.sym} 2140 100 0 1 {name=l913 sig_type=std_logic lab=vdd}
N 2080 70 2060 70 {lab=kn}
C {lab_pin.sym} 2060 70 0 0 {name=l914 sig_type=std_logic lab=kn}
N 2120 40 2140 40 {lab=vdd}
C {lab_pin.sym} 2140 40 0 1 {name=l915 sig_type=std_logic lab=vdd}
N 2120 70 2140 70 {lab=vdd}
C {lab_pin.sym} 2140 70 0 1 {name=l916 sig_type=std_logic lab=vdd}
