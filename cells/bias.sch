v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
T {bias.sch -- beta multiplier bias, 0.25 uA sink} -400 -530 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=ibias}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=Mp1
L=4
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
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -120 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} -20 -150 0 0 {name=l3 lab=pg}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=vdd}
T {W/L 2/4: mirror, long for matching} 60 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -150 0 0 {name=Mp2
L=4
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
C {lab_pin.sym} 320 -180 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 320 -120 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 280 -150 0 0 {name=l7 lab=pg}
C {lab_pin.sym} 320 -150 0 0 {name=l8 lab=vdd}
T {W/L 2/4: diode, matched to Mp1} 360 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=Mn1
L=4
W=8
nf=1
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
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} 20 130 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l11 lab=nbias}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=vss}
T {W/L 8/4: weak inversion, long against DIBL} 60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=Mn2a
L=4
W=8
nf=1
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
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=pg}
C {lab_pin.sym} 320 130 0 0 {name=l14 lab=nr}
C {lab_pin.sym} 280 100 0 0 {name=l15 lab=nbias}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=vss}
T {one of four units: 1:4 pair} 360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 550 100 0 0 {name=Mn2b
L=4
W=8
nf=1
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
C {lab_pin.sym} 570 70 0 0 {name=l17 lab=pg}
C {lab_pin.sym} 570 130 0 0 {name=l18 lab=nr}
C {lab_pin.sym} 530 100 0 0 {name=l19 lab=nbias}
C {lab_pin.sym} 570 100 0 0 {name=l20 lab=vss}
T {one of four units: 1:4 pair} 610 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 100 0 0 {name=Mn2c
L=4
W=8
nf=1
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
C {lab_pin.sym} 820 70 0 0 {name=l21 lab=pg}
C {lab_pin.sym} 820 130 0 0 {name=l22 lab=nr}
C {lab_pin.sym} 780 100 0 0 {name=l23 lab=nbias}
C {lab_pin.sym} 820 100 0 0 {name=l24 lab=vss}
T {one of four units: 1:4 pair} 860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1050 100 0 0 {name=Mn2d
L=4
W=8
nf=1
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
C {lab_pin.sym} 1070 70 0 0 {name=l25 lab=pg}
C {lab_pin.sym} 1070 130 0 0 {name=l26 lab=nr}
C {lab_pin.sym} 1030 100 0 0 {name=l27 lab=nbias}
C {lab_pin.sym} 1070 100 0 0 {name=l28 lab=vss}
T {one of four units: 1:4 pair} 1110 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 350 0 0 {name=Rb
W=0.35
L=500
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 320 0 0 {name=l29 lab=nr}
C {lab_pin.sym} 300 380 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 280 350 0 0 {name=l31 lab=vss}
T {L 500u: n Ut ln4 over 0.125 uA} 340 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=Mout
L=4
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
C {lab_pin.sym} 20 370 0 0 {name=l32 lab=ibias}
C {lab_pin.sym} 20 430 0 0 {name=l33 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 20 400 0 0 {name=l35 lab=vss}
T {2 fingers of Mn1: 0.25 uA out} 60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -150 0 0 {name=Mst1
L=15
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
C {lab_pin.sym} 1420 -180 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 1420 -120 0 0 {name=l37 lab=st}
C {lab_pin.sym} 1380 -150 0 0 {name=l38 lab=st}
C {lab_pin.sym} 1420 -150 0 0 {name=l39 lab=vdd}
T {L 15u: two in series hold the on-state leak under 50 nA} 1460 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 50 0 0 {name=Mst2
L=15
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
C {lab_pin.sym} 1420 20 0 0 {name=l40 lab=st}
C {lab_pin.sym} 1420 80 0 0 {name=l41 lab=kick}
C {lab_pin.sym} 1380 50 0 0 {name=l42 lab=kick}
C {lab_pin.sym} 1420 50 0 0 {name=l43 lab=vdd}
T {L 15u: second of the pull-up pair} 1460 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 250 0 0 {name=Msense
L=1
W=1
nf=1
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
C {lab_pin.sym} 1420 220 0 0 {name=l44 lab=kick}
C {lab_pin.sym} 1420 280 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1380 250 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 1420 250 0 0 {name=l47 lab=vss}
T {W/L 1/1: pulls kick low once the loop runs} 1460 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 0 0 0 {name=Minj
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1720 -30 0 0 {name=l48 lab=pg}
C {lab_pin.sym} 1720 30 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1680 0 0 0 {name=l50 lab=kick}
C {lab_pin.sym} 1720 0 0 0 {name=l51 lab=vss}
T {W/L 0.42/1: pulls pg while kick is high} 1760 -40 0 0 0.2 0.2 {}
