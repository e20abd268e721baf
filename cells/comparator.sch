v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
T {comparator.sch -- hysteretic comparator, tap against vss} -400 -530 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=tap}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=ibias}
C {opin.sym} -400 -320 0 0 {name=p3 lab=det}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -150 0 0 {name=Mref
L=4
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
C {lab_pin.sym} -180 -180 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -180 -120 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -220 -150 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} -180 -150 0 0 {name=l4 lab=vdd}
T {W/L 1/4: reference diode, 0.25 uA} -140 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -150 0 0 {name=Mtail
L=4
W=3
nf=3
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
C {lab_pin.sym} 120 -180 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 120 -120 0 0 {name=l6 lab=src}
C {lab_pin.sym} 80 -150 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 120 -150 0 0 {name=l8 lab=vdd}
T {3 fingers: 0.75 uA tail} 160 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 50 0 0 {name=Min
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
C {lab_pin.sym} 20 20 0 0 {name=l9 lab=src}
C {lab_pin.sym} 20 80 0 0 {name=l10 lab=da}
C {lab_pin.sym} -20 50 0 0 {name=l11 lab=tap}
C {lab_pin.sym} 20 50 0 0 {name=l12 lab=src}
T {W/L 2/4: offset area, Vsg headroom over loads} 60 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 50 0 0 {name=Mip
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
C {lab_pin.sym} 320 20 0 0 {name=l13 lab=src}
C {lab_pin.sym} 320 80 0 0 {name=l14 lab=db}
C {lab_pin.sym} 280 50 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 50 0 0 {name=l16 lab=src}
T {W/L 2/4: matched to Min} 360 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 250 0 0 {name=Mda
L=1
W=2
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
C {lab_pin.sym} -80 220 0 0 {name=l17 lab=da}
C {lab_pin.sym} -80 280 0 0 {name=l18 lab=vss}
C {lab_pin.sym} -120 250 0 0 {name=l19 lab=da}
C {lab_pin.sym} -80 250 0 0 {name=l20 lab=vss}
T {W/L 2/1: weak inversion, low Vgs} -40 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 250 0 0 {name=Mca
L=1
W=2.4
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
C {lab_pin.sym} 170 220 0 0 {name=l21 lab=da}
C {lab_pin.sym} 170 280 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 130 250 0 0 {name=l23 lab=db}
C {lab_pin.sym} 170 250 0 0 {name=l24 lab=vss}
T {W 2.4u: 1.2x diode sets hysteresis} 210 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 250 0 0 {name=Mcb
L=1
W=2.4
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
C {lab_pin.sym} 420 220 0 0 {name=l25 lab=db}
C {lab_pin.sym} 420 280 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 380 250 0 0 {name=l27 lab=da}
C {lab_pin.sym} 420 250 0 0 {name=l28 lab=vss}
T {W 2.4u: 1.2x diode sets hysteresis} 460 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 250 0 0 {name=Mdb
L=1
W=2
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
C {lab_pin.sym} 670 220 0 0 {name=l29 lab=db}
C {lab_pin.sym} 670 280 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 630 250 0 0 {name=l31 lab=db}
C {lab_pin.sym} 670 250 0 0 {name=l32 lab=vss}
T {W/L 2/1: matched to Mda} 710 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 250 0 0 {name=Moa
L=1
W=2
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
C {lab_pin.sym} 920 220 0 0 {name=l33 lab=x}
C {lab_pin.sym} 920 280 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 880 250 0 0 {name=l35 lab=da}
C {lab_pin.sym} 920 250 0 0 {name=l36 lab=vss}
T {W/L 2/1: copies Mda current} 960 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1150 250 0 0 {name=Mob
L=1
W=2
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
C {lab_pin.sym} 1170 220 0 0 {name=l37 lab=y}
C {lab_pin.sym} 1170 280 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1130 250 0 0 {name=l39 lab=db}
C {lab_pin.sym} 1170 250 0 0 {name=l40 lab=vss}
T {W/L 2/1: copies Mdb current} 1210 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=Mpx
L=1
W=0.5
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
C {lab_pin.sym} 920 -30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 920 30 0 0 {name=l42 lab=x}
C {lab_pin.sym} 880 0 0 0 {name=l43 lab=x}
C {lab_pin.sym} 920 0 0 0 {name=l44 lab=vdd}
T {W 0.5u: small mirror, low y capacitance} 960 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 0 0 0 {name=Mpy
L=1
W=0.5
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
C {lab_pin.sym} 1170 -30 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1170 30 0 0 {name=l46 lab=y}
C {lab_pin.sym} 1130 0 0 0 {name=l47 lab=x}
C {lab_pin.sym} 1170 0 0 0 {name=l48 lab=vdd}
T {W 0.5u: matched to Mpx} 1210 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=Mop
L=0.35
W=0.42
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
C {lab_pin.sym} 1420 -30 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1420 30 0 0 {name=l50 lab=det}
C {lab_pin.sym} 1380 0 0 0 {name=l51 lab=y}
C {lab_pin.sym} 1420 0 0 0 {name=l52 lab=vdd}
T {minimum LVT: works at 1.0 V} 1460 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=Mon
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
C {lab_pin.sym} 1420 170 0 0 {name=l53 lab=det}
C {lab_pin.sym} 1420 230 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1380 200 0 0 {name=l55 lab=y}
C {lab_pin.sym} 1420 200 0 0 {name=l56 lab=vss}
T {minimum: 5 fF load} 1460 160 0 0 0.2 0.2 {}
