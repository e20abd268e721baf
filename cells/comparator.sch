v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -660 0 0 0.3 0.3 {}
T {comparator.sch -- four-stage hysteretic comparator, tap against vss} -400 -630 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -400 -600 0 0 0.3 0.3 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=tap}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=ibias}
C {opin.sym} -400 -420 0 0 {name=p3 lab=det}
C {iopin.sym} -400 -380 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -340 0 0 {name=p5 lab=vss}
T {Bias mirror} -100 -290 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -200 0 0 {name=Mref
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
C {lab_pin.sym} -80 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -80 -170 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -120 -200 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} -80 -200 0 0 {name=l4 lab=vdd}
T {W/L 1/4: diode for the 0.25 uA from ibias} -120 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -200 0 0 {name=Mt1a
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
C {lab_pin.sym} 340 -230 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 340 -170 0 0 {name=l6 lab=s1}
C {lab_pin.sym} 300 -200 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 340 -200 0 0 {name=l8 lab=vdd}
T {unit of Mref: stage 1 tail, 1 of 4} 300 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 -200 0 0 {name=Mt1b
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
C {lab_pin.sym} 760 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 760 -170 0 0 {name=l10 lab=s1}
C {lab_pin.sym} 720 -200 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 760 -200 0 0 {name=l12 lab=vdd}
T {unit of Mref: stage 1 tail, 2 of 4} 720 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -200 0 0 {name=Mt1c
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
C {lab_pin.sym} 1180 -230 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 -170 0 0 {name=l14 lab=s1}
C {lab_pin.sym} 1140 -200 0 0 {name=l15 lab=ibias}
C {lab_pin.sym} 1180 -200 0 0 {name=l16 lab=vdd}
T {unit of Mref: stage 1 tail, 3 of 4} 1140 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 -200 0 0 {name=Mt1d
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
C {lab_pin.sym} 1600 -230 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1600 -170 0 0 {name=l18 lab=s1}
C {lab_pin.sym} 1560 -200 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} 1600 -200 0 0 {name=l20 lab=vdd}
T {unit of Mref: 1.0 uA tail, stage 1 gain and speed} 1560 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -200 0 0 {name=Mt2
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
C {lab_pin.sym} 2020 -230 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 2020 -170 0 0 {name=l22 lab=s2}
C {lab_pin.sym} 1980 -200 0 0 {name=l23 lab=ibias}
C {lab_pin.sym} 2020 -200 0 0 {name=l24 lab=vdd}
T {unit of Mref: 0.25 uA stage 2 tail} 1980 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2420 -200 0 0 {name=Mt3
L=4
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
C {lab_pin.sym} 2440 -230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 2440 -170 0 0 {name=l26 lab=s3}
C {lab_pin.sym} 2400 -200 0 0 {name=l27 lab=ibias}
C {lab_pin.sym} 2440 -200 0 0 {name=l28 lab=vdd}
T {half unit: 0.125 uA keeps the total under 2 uA} 2400 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2840 -200 0 0 {name=Mp4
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
C {lab_pin.sym} 2860 -230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 2860 -170 0 0 {name=l30 lab=o4}
C {lab_pin.sym} 2820 -200 0 0 {name=l31 lab=ibias}
C {lab_pin.sym} 2860 -200 0 0 {name=l32 lab=vdd}
T {unit of Mref: 0.25 uA stage 4 load} 2820 -155 0 0 0.2 0.2 {}
T {Stage 1: input pair, Allstot load ratio 0.5} -100 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 50 0 0 {name=Min
L=1
W=6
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
C {lab_pin.sym} -80 20 0 0 {name=l33 lab=s1}
C {lab_pin.sym} -80 80 0 0 {name=l34 lab=da}
C {lab_pin.sym} -120 50 0 0 {name=l35 lab=tap}
C {lab_pin.sym} -80 50 0 0 {name=l36 lab=s1}
T {W/L 6/1 regular Vt: 0.3 V drain room at input 0 V, 6 um2 vs tap lag} -120 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 50 0 0 {name=Mip
L=1
W=6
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
C {lab_pin.sym} 340 20 0 0 {name=l37 lab=s1}
C {lab_pin.sym} 340 80 0 0 {name=l38 lab=db}
C {lab_pin.sym} 300 50 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 340 50 0 0 {name=l40 lab=s1}
T {W/L 6/1: matched to Min} 300 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 50 0 0 {name=Mda
L=3.5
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
C {lab_pin.sym} 760 20 0 0 {name=l41 lab=da}
C {lab_pin.sym} 760 80 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 720 50 0 0 {name=l43 lab=da}
C {lab_pin.sym} 760 50 0 0 {name=l44 lab=vss}
T {W/L 1/3.5 regular Vt: low gm/I and Avt, small node} 720 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 50 0 0 {name=Mdb
L=3.5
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
C {lab_pin.sym} 1180 20 0 0 {name=l45 lab=db}
C {lab_pin.sym} 1180 80 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1140 50 0 0 {name=l47 lab=db}
C {lab_pin.sym} 1180 50 0 0 {name=l48 lab=vss}
T {W/L 1/3.5: matched to Mda} 1140 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 50 0 0 {name=Mca
L=3.5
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
C {lab_pin.sym} 1600 20 0 0 {name=l49 lab=da}
C {lab_pin.sym} 1600 80 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1560 50 0 0 {name=l51 lab=db}
C {lab_pin.sym} 1600 50 0 0 {name=l52 lab=vss}
T {W 0.5u: ratio 0.5 to Mda, gain 3, no latch} 1560 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 50 0 0 {name=Mcb
L=3.5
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
C {lab_pin.sym} 2020 20 0 0 {name=l53 lab=db}
C {lab_pin.sym} 2020 80 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1980 50 0 0 {name=l55 lab=da}
C {lab_pin.sym} 2020 50 0 0 {name=l56 lab=vss}
T {W 0.5u: matched to Mca} 1980 95 0 0 0.2 0.2 {}
T {Hysteresis: about 20 nA steered by det} -100 210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 300 0 0 {name=Mh1
L=8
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
C {lab_pin.sym} -80 270 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} -80 330 0 0 {name=l58 lab=hm}
C {lab_pin.sym} -120 300 0 0 {name=l59 lab=ibias}
C {lab_pin.sym} -80 300 0 0 {name=l60 lab=vdd}
T {W/L 0.42/8 in series with Mh2: 20 nA, 5 mV at the tap} -120 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 300 0 0 {name=Mh2
L=8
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
C {lab_pin.sym} 340 270 0 0 {name=l61 lab=hm}
C {lab_pin.sym} 340 330 0 0 {name=l62 lab=hs}
C {lab_pin.sym} 300 300 0 0 {name=l63 lab=ibias}
C {lab_pin.sym} 340 300 0 0 {name=l64 lab=vdd}
T {second half of the long hysteresis source} 300 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 300 0 0 {name=Mha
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
C {lab_pin.sym} 760 270 0 0 {name=l65 lab=hs}
C {lab_pin.sym} 760 330 0 0 {name=l66 lab=da}
C {lab_pin.sym} 720 300 0 0 {name=l67 lab=det}
C {lab_pin.sym} 760 300 0 0 {name=l68 lab=vdd}
T {minimum switch: feeds da while det is low} 720 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 300 0 0 {name=Mhb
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
C {lab_pin.sym} 1180 270 0 0 {name=l69 lab=hs}
C {lab_pin.sym} 1180 330 0 0 {name=l70 lab=db}
C {lab_pin.sym} 1140 300 0 0 {name=l71 lab=o4}
C {lab_pin.sym} 1180 300 0 0 {name=l72 lab=vdd}
T {minimum switch: feeds db while det is high} 1140 345 0 0 0.2 0.2 {}
T {Stage 2: LVT pair, Allstot load ratio 0.5} -100 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 550 0 0 {name=M2a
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -80 520 0 0 {name=l73 lab=s2}
C {lab_pin.sym} -80 580 0 0 {name=l74 lab=ea}
C {lab_pin.sym} -120 550 0 0 {name=l75 lab=da}
C {lab_pin.sym} -80 550 0 0 {name=l76 lab=s2}
T {W/L 2/1: light load on da, offset divides by stage 1 gain} -120 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 550 0 0 {name=M2b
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 340 520 0 0 {name=l77 lab=s2}
C {lab_pin.sym} 340 580 0 0 {name=l78 lab=eb}
C {lab_pin.sym} 300 550 0 0 {name=l79 lab=db}
C {lab_pin.sym} 340 550 0 0 {name=l80 lab=s2}
T {W/L 2/1: matched to M2a} 300 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 550 0 0 {name=M2da
L=2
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
C {lab_pin.sym} 760 520 0 0 {name=l81 lab=ea}
C {lab_pin.sym} 760 580 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 720 550 0 0 {name=l83 lab=ea}
C {lab_pin.sym} 760 550 0 0 {name=l84 lab=vss}
T {W/L 1/2: small node, fast} 720 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 550 0 0 {name=M2db
L=2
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
C {lab_pin.sym} 1180 520 0 0 {name=l85 lab=eb}
C {lab_pin.sym} 1180 580 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1140 550 0 0 {name=l87 lab=eb}
C {lab_pin.sym} 1180 550 0 0 {name=l88 lab=vss}
T {W/L 1/2: matched to M2da} 1140 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1580 550 0 0 {name=M2ca
L=2
W=0.5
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
C {lab_pin.sym} 1600 520 0 0 {name=l89 lab=ea}
C {lab_pin.sym} 1600 580 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1560 550 0 0 {name=l91 lab=eb}
C {lab_pin.sym} 1600 550 0 0 {name=l92 lab=vss}
T {W 0.5u: ratio 0.5, no latch} 1560 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 550 0 0 {name=M2cb
L=2
W=0.5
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
C {lab_pin.sym} 2020 520 0 0 {name=l93 lab=eb}
C {lab_pin.sym} 2020 580 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1980 550 0 0 {name=l95 lab=ea}
C {lab_pin.sym} 2020 550 0 0 {name=l96 lab=vss}
T {W 0.5u: matched to M2ca} 1980 595 0 0 0.2 0.2 {}
T {Stage 3: LVT pair, mirror load} -100 710 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 800 0 0 {name=M3a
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -80 770 0 0 {name=l97 lab=s3}
C {lab_pin.sym} -80 830 0 0 {name=l98 lab=fa}
C {lab_pin.sym} -120 800 0 0 {name=l99 lab=ea}
C {lab_pin.sym} -80 800 0 0 {name=l100 lab=s3}
T {W/L 1/1: low o3 capacitance} -120 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 800 0 0 {name=M3b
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 340 770 0 0 {name=l101 lab=s3}
C {lab_pin.sym} 340 830 0 0 {name=l102 lab=o3}
C {lab_pin.sym} 300 800 0 0 {name=l103 lab=eb}
C {lab_pin.sym} 340 800 0 0 {name=l104 lab=s3}
T {W/L 1/1: matched to M3a} 300 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 800 0 0 {name=M3ma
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 760 770 0 0 {name=l105 lab=fa}
C {lab_pin.sym} 760 830 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 720 800 0 0 {name=l107 lab=fa}
C {lab_pin.sym} 760 800 0 0 {name=l108 lab=vss}
T {W/L 0.5/1: mirror diode} 720 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 800 0 0 {name=M3mb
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1180 770 0 0 {name=l109 lab=o3}
C {lab_pin.sym} 1180 830 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1140 800 0 0 {name=l111 lab=fa}
C {lab_pin.sym} 1180 800 0 0 {name=l112 lab=vss}
T {W/L 0.5/1: high-gain output o3} 1140 845 0 0 0.2 0.2 {}
T {Stage 4 and output} -100 960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 1050 0 0 {name=Mn4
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -80 1020 0 0 {name=l113 lab=o4}
C {lab_pin.sym} -80 1080 0 0 {name=l114 lab=vss}
C {lab_pin.sym} -120 1050 0 0 {name=l115 lab=o3}
C {lab_pin.sym} -80 1050 0 0 {name=l116 lab=vss}
T {minimum: least load on o3} -120 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1050 0 0 {name=Mp5
L=0.7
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
C {lab_pin.sym} 340 1020 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 340 1080 0 0 {name=l118 lab=det}
C {lab_pin.sym} 300 1050 0 0 {name=l119 lab=o4}
C {lab_pin.sym} 340 1050 0 0 {name=l120 lab=vdd}
T {LVT for 1.0 V, L 0.7u: off leakage 4 nA, not 0.26 uA, at ff} 300 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 1050 0 0 {name=Mn5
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
C {lab_pin.sym} 760 1020 0 0 {name=l121 lab=det}
C {lab_pin.sym} 760 1080 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 720 1050 0 0 {name=l123 lab=o4}
C {lab_pin.sym} 760 1050 0 0 {name=l124 lab=vss}
T {minimum: about 15 fF on det} 720 1095 0 0 0.2 0.2 {}
