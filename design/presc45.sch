v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two fins in each stack device. enb high cuts the pull-up, so s1a, s2a and qa stay still and draw no current while dividing by 4} -40 -110 0 0 0.2 0.2 {}
C {pfet.sym} 0 0 0 0 {name=N1 nfin=2 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=enb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=a_x}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {pfet.sym} 200 0 0 0 {name=N2 nfin=2 l=20n}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=a_x}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=qbn}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=s1a}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
T {ratioed, the clocked pull-down holds s1a below 0.1 vdd against a conducting stack while in is high} 360 -110 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N3 nfin=2 l=20n}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=s1a}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {one fin, loses to N5 while in is low and sets the short-circuit current of the stage} 560 -110 0 0 0.2 0.2 {}
C {pfet.sym} 600 0 0 0 {name=N4 nfin=1 l=20n}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=in}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=s2a}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {nfet.sym} 800 0 0 0 {name=N5 nfin=3 l=20n}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=s2a}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=s1a}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
T {ratioed three to one, qa stays above 0.8 vdd while in is high and s2a is low} 960 -110 0 0 0.2 0.2 {}
C {pfet.sym} 1000 0 0 0 {name=N6 nfin=3 l=20n}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=s2a}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=qa}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
C {nfet.sym} 1200 0 0 0 {name=N7 nfin=1 l=20n}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=qa}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=in}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
T {qa rises while in is low, but only after qb has shut this stack, so the early edge cannot reach s1b} 1360 -110 0 0 0.2 0.2 {}
C {pfet.sym} 1400 0 0 0 {name=N8 nfin=2 l=20n}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=qa}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=b_x}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdd}
C {pfet.sym} 1600 0 0 0 {name=N9 nfin=2 l=20n}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 lab=b_x}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=qb}
C {lab_pin.sym} 1620 30 0 0 {name=l35 lab=s1b}
C {lab_pin.sym} 1620 0 0 0 {name=l36 lab=vdd}
C {nfet.sym} 1800 0 0 0 {name=N10 nfin=2 l=20n}
C {lab_pin.sym} 1820 -30 0 0 {name=l37 lab=s1b}
C {lab_pin.sym} 1780 0 0 0 {name=l38 lab=in}
C {lab_pin.sym} 1820 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l40 lab=vss}
C {pfet.sym} 2000 0 0 0 {name=N11 nfin=1 l=20n}
C {lab_pin.sym} 2020 -30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l42 lab=in}
C {lab_pin.sym} 2020 30 0 0 {name=l43 lab=s2b}
C {lab_pin.sym} 2020 0 0 0 {name=l44 lab=vdd}
C {nfet.sym} 2200 0 0 0 {name=N12 nfin=3 l=20n}
C {lab_pin.sym} 2220 -30 0 0 {name=l45 lab=s2b}
C {lab_pin.sym} 2180 0 0 0 {name=l46 lab=s1b}
C {lab_pin.sym} 2220 30 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2220 0 0 0 {name=l48 lab=vss}
T {ratio-free output stage, qb clocks the divide-by-2 and the qbn latch and needs a full swing} -40 190 0 0 0.2 0.2 {}
C {pfet.sym} 0 300 0 0 {name=N13 nfin=2 l=20n}
C {lab_pin.sym} 20 270 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l50 lab=s2b}
C {lab_pin.sym} 20 330 0 0 {name=l51 lab=qb}
C {lab_pin.sym} 20 300 0 0 {name=l52 lab=vdd}
C {nfet.sym} 200 300 0 0 {name=N14 nfin=2 l=20n}
C {lab_pin.sym} 220 270 0 0 {name=l53 lab=qb}
C {lab_pin.sym} 180 300 0 0 {name=l54 lab=in}
C {lab_pin.sym} 220 330 0 0 {name=l55 lab=b_z}
C {lab_pin.sym} 220 300 0 0 {name=l56 lab=vss}
C {nfet.sym} 400 300 0 0 {name=N40 nfin=2 l=20n}
C {lab_pin.sym} 420 270 0 0 {name=l57 lab=b_z}
C {lab_pin.sym} 380 300 0 0 {name=l58 lab=s2b}
C {lab_pin.sym} 420 330 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l60 lab=vss}
T {clocked inverter, qbn changes only while in is high. a static inverter lets the early rise of qb reach s1a late in the low phase} 560 190 0 0 0.2 0.2 {}
C {pfet.sym} 600 300 0 0 {name=N15 nfin=1 l=20n}
C {lab_pin.sym} 620 270 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l62 lab=qb}
C {lab_pin.sym} 620 330 0 0 {name=l63 lab=qbn}
C {lab_pin.sym} 620 300 0 0 {name=l64 lab=vdd}
C {nfet.sym} 800 300 0 0 {name=N16 nfin=2 l=20n}
C {lab_pin.sym} 820 270 0 0 {name=l65 lab=qbn}
C {lab_pin.sym} 780 300 0 0 {name=l66 lab=in}
C {lab_pin.sym} 820 330 0 0 {name=l67 lab=l_x}
C {lab_pin.sym} 820 300 0 0 {name=l68 lab=vss}
C {nfet.sym} 1000 300 0 0 {name=N17 nfin=2 l=20n}
C {lab_pin.sym} 1020 270 0 0 {name=l69 lab=l_x}
C {lab_pin.sym} 980 300 0 0 {name=l70 lab=qb}
C {lab_pin.sym} 1020 330 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l72 lab=vss}
T {N18 has one fin. t rises while qb is high and c_x1 floats, and a second fin coupled c_x1 0.08 V above vdd at ff} 1160 190 0 0 0.2 0.2 {}
C {pfet.sym} 1200 300 0 0 {name=N18 nfin=1 l=20n}
C {lab_pin.sym} 1220 270 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l74 lab=t}
C {lab_pin.sym} 1220 330 0 0 {name=l75 lab=c_x1}
C {lab_pin.sym} 1220 300 0 0 {name=l76 lab=vdd}
C {pfet.sym} 1400 300 0 0 {name=N19 nfin=2 l=20n}
C {lab_pin.sym} 1420 270 0 0 {name=l77 lab=c_x1}
C {lab_pin.sym} 1380 300 0 0 {name=l78 lab=qb}
C {lab_pin.sym} 1420 330 0 0 {name=l79 lab=s1c}
C {lab_pin.sym} 1420 300 0 0 {name=l80 lab=vdd}
C {nfet.sym} 1600 300 0 0 {name=N20 nfin=2 l=20n}
C {lab_pin.sym} 1620 270 0 0 {name=l81 lab=s1c}
C {lab_pin.sym} 1580 300 0 0 {name=l82 lab=t}
C {lab_pin.sym} 1620 330 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l84 lab=vss}
C {pfet.sym} 1800 300 0 0 {name=N21 nfin=2 l=20n}
C {lab_pin.sym} 1820 270 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1780 300 0 0 {name=l86 lab=qb}
C {lab_pin.sym} 1820 330 0 0 {name=l87 lab=s2c}
C {lab_pin.sym} 1820 300 0 0 {name=l88 lab=vdd}
C {nfet.sym} 2000 300 0 0 {name=N22 nfin=2 l=20n}
C {lab_pin.sym} 2020 270 0 0 {name=l89 lab=s2c}
C {lab_pin.sym} 1980 300 0 0 {name=l90 lab=s1c}
C {lab_pin.sym} 2020 330 0 0 {name=l91 lab=c_y}
C {lab_pin.sym} 2020 300 0 0 {name=l92 lab=vss}
C {nfet.sym} 2200 300 0 0 {name=N23 nfin=2 l=20n}
C {lab_pin.sym} 2220 270 0 0 {name=l93 lab=c_y}
C {lab_pin.sym} 2180 300 0 0 {name=l94 lab=qb}
C {lab_pin.sym} 2220 330 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2220 300 0 0 {name=l96 lab=vss}
C {pfet.sym} 0 600 0 0 {name=N24 nfin=2 l=20n}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=s2c}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=t}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=vdd}
C {nfet.sym} 200 600 0 0 {name=N25 nfin=2 l=20n}
C {lab_pin.sym} 220 570 0 0 {name=l101 lab=t}
C {lab_pin.sym} 180 600 0 0 {name=l102 lab=s2c}
C {lab_pin.sym} 220 630 0 0 {name=l103 lab=c_z}
C {lab_pin.sym} 220 600 0 0 {name=l104 lab=vss}
C {nfet.sym} 400 600 0 0 {name=N26 nfin=2 l=20n}
C {lab_pin.sym} 420 570 0 0 {name=l105 lab=c_z}
C {lab_pin.sym} 380 600 0 0 {name=l106 lab=qb}
C {lab_pin.sym} 420 630 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l108 lab=vss}
T {mc reaches the 2/3 cell only while t is high, so the swallow has two input cycles after its clock edge} 560 490 0 0 0.2 0.2 {}
C {pfet.sym} 600 600 0 0 {name=N27 nfin=2 l=20n}
C {lab_pin.sym} 620 570 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l110 lab=mc}
C {lab_pin.sym} 620 630 0 0 {name=l111 lab=enb}
C {lab_pin.sym} 620 600 0 0 {name=l112 lab=vdd}
C {pfet.sym} 800 600 0 0 {name=N28 nfin=2 l=20n}
C {lab_pin.sym} 820 570 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l114 lab=t}
C {lab_pin.sym} 820 630 0 0 {name=l115 lab=enb}
C {lab_pin.sym} 820 600 0 0 {name=l116 lab=vdd}
C {nfet.sym} 1000 600 0 0 {name=N29 nfin=2 l=20n}
C {lab_pin.sym} 1020 570 0 0 {name=l117 lab=enb}
C {lab_pin.sym} 980 600 0 0 {name=l118 lab=mc}
C {lab_pin.sym} 1020 630 0 0 {name=l119 lab=g_x}
C {lab_pin.sym} 1020 600 0 0 {name=l120 lab=vss}
C {nfet.sym} 1200 600 0 0 {name=N30 nfin=2 l=20n}
C {lab_pin.sym} 1220 570 0 0 {name=l121 lab=g_x}
C {lab_pin.sym} 1180 600 0 0 {name=l122 lab=t}
C {lab_pin.sym} 1220 630 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l124 lab=vss}
T {drives the swallow clock buffer and the prescaled net} 1360 490 0 0 0.2 0.2 {}
C {pfet.sym} 1400 600 0 0 {name=N31 nfin=2 l=20n}
C {lab_pin.sym} 1420 570 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1380 600 0 0 {name=l126 lab=t}
C {lab_pin.sym} 1420 630 0 0 {name=l127 lab=out}
C {lab_pin.sym} 1420 600 0 0 {name=l128 lab=vdd}
C {nfet.sym} 1600 600 0 0 {name=N32 nfin=2 l=20n}
C {lab_pin.sym} 1620 570 0 0 {name=l129 lab=out}
C {lab_pin.sym} 1580 600 0 0 {name=l130 lab=t}
C {lab_pin.sym} 1620 630 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l132 lab=vss}
C {wire_cap.sym} 0 1100 0 0 {name=Cw1 value=0.15f}
C {lab_pin.sym} 0 1070 0 0 {name=l133 lab=s1a}
C {lab_pin.sym} 0 1130 0 0 {name=l134 lab=vss}
C {wire_cap.sym} 200 1100 0 0 {name=Cw2 value=0.15f}
C {lab_pin.sym} 200 1070 0 0 {name=l135 lab=s2a}
C {lab_pin.sym} 200 1130 0 0 {name=l136 lab=vss}
C {wire_cap.sym} 400 1100 0 0 {name=Cw3 value=0.15f}
C {lab_pin.sym} 400 1070 0 0 {name=l137 lab=qa}
C {lab_pin.sym} 400 1130 0 0 {name=l138 lab=vss}
C {wire_cap.sym} 600 1100 0 0 {name=Cw4 value=0.15f}
C {lab_pin.sym} 600 1070 0 0 {name=l139 lab=s1b}
C {lab_pin.sym} 600 1130 0 0 {name=l140 lab=vss}
C {wire_cap.sym} 800 1100 0 0 {name=Cw5 value=0.15f}
C {lab_pin.sym} 800 1070 0 0 {name=l141 lab=s2b}
C {lab_pin.sym} 800 1130 0 0 {name=l142 lab=vss}
C {wire_cap.sym} 1000 1100 0 0 {name=Cw6 value=0.15f}
C {lab_pin.sym} 1000 1070 0 0 {name=l143 lab=qb}
C {lab_pin.sym} 1000 1130 0 0 {name=l144 lab=vss}
C {wire_cap.sym} 1200 1100 0 0 {name=Cw7 value=0.15f}
C {lab_pin.sym} 1200 1070 0 0 {name=l145 lab=qbn}
C {lab_pin.sym} 1200 1130 0 0 {name=l146 lab=vss}
C {wire_cap.sym} 1400 1100 0 0 {name=Cw8 value=0.15f}
C {lab_pin.sym} 1400 1070 0 0 {name=l147 lab=s1c}
C {lab_pin.sym} 1400 1130 0 0 {name=l148 lab=vss}
C {wire_cap.sym} 1600 1100 0 0 {name=Cw9 value=0.15f}
C {lab_pin.sym} 1600 1070 0 0 {name=l149 lab=s2c}
C {lab_pin.sym} 1600 1130 0 0 {name=l150 lab=vss}
C {wire_cap.sym} 1800 1100 0 0 {name=Cw10 value=0.15f}
C {lab_pin.sym} 1800 1070 0 0 {name=l151 lab=t}
C {lab_pin.sym} 1800 1130 0 0 {name=l152 lab=vss}
C {wire_cap.sym} 2000 1100 0 0 {name=Cw11 value=0.15f}
C {lab_pin.sym} 2000 1070 0 0 {name=l153 lab=enb}
C {lab_pin.sym} 2000 1130 0 0 {name=l154 lab=vss}
C {wire_cap.sym} 2200 1100 0 0 {name=Cw12 value=0.15f}
C {lab_pin.sym} 2200 1070 0 0 {name=l155 lab=out}
C {lab_pin.sym} 2200 1130 0 0 {name=l156 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -440 0 0 {name=p2 lab=mc}
C {opin.sym} -400 -480 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -520 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p5 lab=vss}
