v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pfet.sym} 0 0 0 0 {name=N1 nfin=1 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=y}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {pfet.sym} 200 0 0 0 {name=N2 nfin=1 l=20n}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=b}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=y}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {pfet.sym} 400 0 0 0 {name=N3 nfin=1 l=20n}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=c}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=y}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
T {stack of three. a falling gate couples the stack nodes below vss while they float, so the middle device has one fin and the outer two their junctions} 560 -110 0 0 0.2 0.2 {}
C {nfet.sym} 600 0 0 0 {name=N4 nfin=2 l=20n}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=y}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=a}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=m1}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {nfet.sym} 800 0 0 0 {name=N5 nfin=1 l=20n}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=m1}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=b}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=m2}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {nfet.sym} 1000 0 0 0 {name=N6 nfin=2 l=20n}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=m2}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=c}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {wire_cap.sym} 0 500 0 0 {name=Cw1 value=0.15f}
C {lab_pin.sym} 0 470 0 0 {name=l25 lab=y}
C {lab_pin.sym} 0 530 0 0 {name=l26 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -440 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=c}
C {opin.sym} -400 -520 0 0 {name=p4 lab=y}
C {iopin.sym} -400 -560 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -600 0 0 {name=p6 lab=vss}
