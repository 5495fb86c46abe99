v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {master gate, open while ck is low; one fin each, since the load on the tap sets the LSB} -40 -200 0 0 0.2 0.2 {}
C {nfet.sym} 0 -60 0 0 {name=N1 nfin=1 l=20n}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=m}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=ckb}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=d}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=vss}
C {pfet.sym} 0 120 0 0 {name=N2 nfin=1 l=20n}
C {lab_pin.sym} 20 90 0 0 {name=l5 lab=d}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 20 150 0 0 {name=l7 lab=m}
C {lab_pin.sym} 20 120 0 0 {name=l8 lab=vdd}
T {master inverter} 160 -200 0 0 0.2 0.2 {}
C {pfet.sym} 200 -60 0 0 {name=N3 nfin=1 l=20n}
C {lab_pin.sym} 220 -90 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -60 0 0 {name=l10 lab=m}
C {lab_pin.sym} 220 -30 0 0 {name=l11 lab=mb}
C {lab_pin.sym} 220 -60 0 0 {name=l12 lab=vdd}
C {nfet.sym} 200 120 0 0 {name=N4 nfin=1 l=20n}
C {lab_pin.sym} 220 90 0 0 {name=l13 lab=mb}
C {lab_pin.sym} 180 120 0 0 {name=l14 lab=m}
C {lab_pin.sym} 220 150 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 120 0 0 {name=l16 lab=vss}
T {keeper: an inverter always driving kb and a pass gate closed while ck is high; no node of the keeper floats, so none keeps charge from the previous word} 360 -200 0 0 0.2 0.2 {}
C {pfet.sym} 400 -60 0 0 {name=N5 nfin=1 l=20n}
C {lab_pin.sym} 420 -90 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 380 -60 0 0 {name=l18 lab=mb}
C {lab_pin.sym} 420 -30 0 0 {name=l19 lab=kb}
C {lab_pin.sym} 420 -60 0 0 {name=l20 lab=vdd}
C {nfet.sym} 400 120 0 0 {name=N6 nfin=1 l=20n}
C {lab_pin.sym} 420 90 0 0 {name=l21 lab=kb}
C {lab_pin.sym} 380 120 0 0 {name=l22 lab=mb}
C {lab_pin.sym} 420 150 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 120 0 0 {name=l24 lab=vss}
C {nfet.sym} 600 -60 0 0 {name=N7 nfin=1 l=20n}
C {lab_pin.sym} 620 -90 0 0 {name=l25 lab=m}
C {lab_pin.sym} 580 -60 0 0 {name=l26 lab=ck}
C {lab_pin.sym} 620 -30 0 0 {name=l27 lab=kb}
C {lab_pin.sym} 620 -60 0 0 {name=l28 lab=vss}
C {pfet.sym} 600 120 0 0 {name=N8 nfin=1 l=20n}
C {lab_pin.sym} 620 90 0 0 {name=l29 lab=kb}
C {lab_pin.sym} 580 120 0 0 {name=l30 lab=ckb}
C {lab_pin.sym} 620 150 0 0 {name=l31 lab=m}
C {lab_pin.sym} 620 120 0 0 {name=l32 lab=vdd}
T {master output buffer: the slave gate opens onto mo, outside the regenerating loop, so the word still on s can't pull a sample near threshold toward the previous bit} 760 -200 0 0 0.2 0.2 {}
C {pfet.sym} 800 -60 0 0 {name=N9 nfin=1 l=20n}
C {lab_pin.sym} 820 -90 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 780 -60 0 0 {name=l34 lab=kb}
C {lab_pin.sym} 820 -30 0 0 {name=l35 lab=mo}
C {lab_pin.sym} 820 -60 0 0 {name=l36 lab=vdd}
C {nfet.sym} 800 120 0 0 {name=N10 nfin=1 l=20n}
C {lab_pin.sym} 820 90 0 0 {name=l37 lab=mo}
C {lab_pin.sym} 780 120 0 0 {name=l38 lab=kb}
C {lab_pin.sym} 820 150 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 820 120 0 0 {name=l40 lab=vss}
T {slave gate, open while ck is high} 960 -200 0 0 0.2 0.2 {}
C {nfet.sym} 1000 -60 0 0 {name=N11 nfin=1 l=20n}
C {lab_pin.sym} 1020 -90 0 0 {name=l41 lab=s}
C {lab_pin.sym} 980 -60 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 1020 -30 0 0 {name=l43 lab=mo}
C {lab_pin.sym} 1020 -60 0 0 {name=l44 lab=vss}
C {pfet.sym} 1000 120 0 0 {name=N12 nfin=1 l=20n}
C {lab_pin.sym} 1020 90 0 0 {name=l45 lab=mo}
C {lab_pin.sym} 980 120 0 0 {name=l46 lab=ckb}
C {lab_pin.sym} 1020 150 0 0 {name=l47 lab=s}
C {lab_pin.sym} 1020 120 0 0 {name=l48 lab=vdd}
T {slave inverter and clocked keeper, on while ck is low, so q is static for the 4 ns cycle at 125 C} 1160 -200 0 0 0.2 0.2 {}
C {pfet.sym} 1200 -60 0 0 {name=N13 nfin=1 l=20n}
C {lab_pin.sym} 1220 -90 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1180 -60 0 0 {name=l50 lab=s}
C {lab_pin.sym} 1220 -30 0 0 {name=l51 lab=q}
C {lab_pin.sym} 1220 -60 0 0 {name=l52 lab=vdd}
C {nfet.sym} 1200 120 0 0 {name=N14 nfin=1 l=20n}
C {lab_pin.sym} 1220 90 0 0 {name=l53 lab=q}
C {lab_pin.sym} 1180 120 0 0 {name=l54 lab=s}
C {lab_pin.sym} 1220 150 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1220 120 0 0 {name=l56 lab=vss}
C {pfet.sym} 1400 -60 0 0 {name=N15 nfin=1 l=20n}
C {lab_pin.sym} 1420 -90 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1380 -60 0 0 {name=l58 lab=q}
C {lab_pin.sym} 1420 -30 0 0 {name=l59 lab=g1}
C {lab_pin.sym} 1420 -60 0 0 {name=l60 lab=vdd}
C {nfet.sym} 1400 120 0 0 {name=N18 nfin=1 l=20n}
C {lab_pin.sym} 1420 90 0 0 {name=l61 lab=g2}
C {lab_pin.sym} 1380 120 0 0 {name=l62 lab=q}
C {lab_pin.sym} 1420 150 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1420 120 0 0 {name=l64 lab=vss}
C {pfet.sym} 1600 -60 0 0 {name=N16 nfin=1 l=20n}
C {lab_pin.sym} 1620 -90 0 0 {name=l65 lab=g1}
C {lab_pin.sym} 1580 -60 0 0 {name=l66 lab=ck}
C {lab_pin.sym} 1620 -30 0 0 {name=l67 lab=s}
C {lab_pin.sym} 1620 -60 0 0 {name=l68 lab=vdd}
C {nfet.sym} 1600 120 0 0 {name=N17 nfin=1 l=20n}
C {lab_pin.sym} 1620 90 0 0 {name=l69 lab=s}
C {lab_pin.sym} 1580 120 0 0 {name=l70 lab=ckb}
C {lab_pin.sym} 1620 150 0 0 {name=l71 lab=g2}
C {lab_pin.sym} 1620 120 0 0 {name=l72 lab=vss}
C {wire_cap.sym} 0 400 0 0 {name=Cw1 value=0.15f}
C {lab_pin.sym} 0 370 0 0 {name=l73 lab=m}
C {lab_pin.sym} 0 430 0 0 {name=l74 lab=vss}
C {wire_cap.sym} 100 400 0 0 {name=Cw2 value=0.15f}
C {lab_pin.sym} 100 370 0 0 {name=l75 lab=mb}
C {lab_pin.sym} 100 430 0 0 {name=l76 lab=vss}
C {wire_cap.sym} 200 400 0 0 {name=Cw3 value=0.15f}
C {lab_pin.sym} 200 370 0 0 {name=l77 lab=kb}
C {lab_pin.sym} 200 430 0 0 {name=l78 lab=vss}
C {wire_cap.sym} 300 400 0 0 {name=Cw4 value=0.15f}
C {lab_pin.sym} 300 370 0 0 {name=l79 lab=mo}
C {lab_pin.sym} 300 430 0 0 {name=l80 lab=vss}
C {wire_cap.sym} 400 400 0 0 {name=Cw5 value=0.15f}
C {lab_pin.sym} 400 370 0 0 {name=l81 lab=s}
C {lab_pin.sym} 400 430 0 0 {name=l82 lab=vss}
C {wire_cap.sym} 500 400 0 0 {name=Cw6 value=0.15f}
C {lab_pin.sym} 500 370 0 0 {name=l83 lab=q}
C {lab_pin.sym} 500 430 0 0 {name=l84 lab=vss}
C {wire_cap.sym} 600 400 0 0 {name=Cw7 value=0.15f}
C {lab_pin.sym} 600 370 0 0 {name=l85 lab=g1}
C {lab_pin.sym} 600 430 0 0 {name=l86 lab=vss}
C {wire_cap.sym} 700 400 0 0 {name=Cw8 value=0.15f}
C {lab_pin.sym} 700 370 0 0 {name=l87 lab=g2}
C {lab_pin.sym} 700 430 0 0 {name=l88 lab=vss}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -340 0 0 {name=p2 lab=ck}
C {ipin.sym} -300 -380 0 0 {name=p3 lab=ckb}
C {opin.sym} -300 -420 0 0 {name=p4 lab=q}
C {iopin.sym} -300 -460 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -500 0 0 {name=p6 lab=vss}
T {captures d on the rising edge of ck} -300 560 0 0 0.2 0.2 {}
