v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
T {divider.sch -- VBB level divider with range switch} -400 -530 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=vref}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=range}
C {opin.sym} -400 -320 0 0 {name=p3 lab=tap}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vbb}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=Minvp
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
C {lab_pin.sym} -180 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -180 30 0 0 {name=l2 lab=range_b}
C {lab_pin.sym} -220 0 0 0 {name=l3 lab=range}
C {lab_pin.sym} -180 0 0 0 {name=l4 lab=vdd}
T {W 0.42u: static range inverter} -140 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 120 0 0 {name=Minvn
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
C {lab_pin.sym} -180 90 0 0 {name=l5 lab=range_b}
C {lab_pin.sym} -180 150 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -220 120 0 0 {name=l7 lab=range}
C {lab_pin.sym} -180 120 0 0 {name=l8 lab=vss}
T {W 0.42u: static range inverter} -140 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -250 0 0 {name=Msw
L=0.35
W=10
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
C {lab_pin.sym} 220 -280 0 0 {name=l9 lab=vref}
C {lab_pin.sym} 220 -220 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 180 -250 0 0 {name=l11 lab=range_b}
C {lab_pin.sym} 220 -250 0 0 {name=l12 lab=vref}
T {W 10u LVT: under 3k at ss 0 C with 1.0 V drive} 260 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -250 0 0 {name=Rtop
W=0.35
L=884
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 -280 0 0 {name=l13 lab=vref}
C {lab_pin.sym} 500 -220 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 480 -250 0 0 {name=l15 lab=vss}
T {L 884u: 4% long, lifts the -0.5 V trip 10 mV over the burst overshoot} 540 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -50 0 0 {name=Rmid
W=0.35
L=850
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 -80 0 0 {name=l16 lab=mid}
C {lab_pin.sym} 500 -20 0 0 {name=l17 lab=tap}
C {lab_pin.sym} 480 -50 0 0 {name=l18 lab=vss}
T {L 850u: equal segment for ratio match} 540 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 150 0 0 {name=Rbot
W=0.35
L=850
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 120 0 0 {name=l19 lab=tap}
C {lab_pin.sym} 500 180 0 0 {name=l20 lab=vbb}
C {lab_pin.sym} 480 150 0 0 {name=l21 lab=vss}
T {L 850u: equal segment for ratio match} 540 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -250 0 0 {name=Ctop model=cap_mim_m3_1 W=38.2 L=38.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -280 0 0 {name=l22 lab=vref}
C {lab_pin.sym} 800 -220 0 0 {name=l23 lab=mid}
T {2.9 pF: scaled to Rtop, tap follows VBB at the resistive ratio} 840 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -50 0 0 {name=Cmid model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -80 0 0 {name=l24 lab=mid}
C {lab_pin.sym} 800 -20 0 0 {name=l25 lab=tap}
T {3 pF: swamps the resistor body capacitance} 840 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 150 0 0 {name=Cbot model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 120 0 0 {name=l26 lab=tap}
C {lab_pin.sym} 800 180 0 0 {name=l27 lab=vbb}
T {3 pF: equal to Cmid, matched segments} 840 110 0 0 0.2 0.2 {}
