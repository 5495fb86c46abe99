v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {minimum input inverters, the codes are static between reference edges} 0 -200 0 0 0.2 0.2 {}
T {second inverter turns the coarse switches on for a high bit, and for a fine bit drives the source and drain of its three loads} 0 140 0 0 0.2 0.2 {}
T {coarse drivers follow their switch gate load. Fine drivers have 1 fin for each 78 load fins from fine2 up, so every fine net settles alike} 0 170 0 0 0.2 0.2 {}
C {pfet.sym} 0 -60 0 0 {name=N1 nfin=1 l=20n}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=band0}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=band0_b}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=vdd}
C {nfet.sym} 0 60 0 0 {name=N2 nfin=1 l=20n}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=band0_b}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=band0}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=vss}
C {wire_cap.sym} 80 60 0 0 {name=Cw1 value=0.15f}
C {lab_pin.sym} 80 30 0 0 {name=l9 lab=band0_b}
C {lab_pin.sym} 80 90 0 0 {name=l10 lab=vss}
C {pfet.sym} 0 240 0 0 {name=N3 nfin=1 l=20n}
C {lab_pin.sym} 20 210 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -20 240 0 0 {name=l12 lab=band0_b}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=band0_on}
C {lab_pin.sym} 20 240 0 0 {name=l14 lab=vdd}
C {nfet.sym} 0 360 0 0 {name=N4 nfin=1 l=20n}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=band0_on}
C {lab_pin.sym} -20 360 0 0 {name=l16 lab=band0_b}
C {lab_pin.sym} 20 390 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 20 360 0 0 {name=l18 lab=vss}
C {wire_cap.sym} 80 360 0 0 {name=Cw2 value=0.15f}
C {lab_pin.sym} 80 330 0 0 {name=l19 lab=band0_on}
C {lab_pin.sym} 80 390 0 0 {name=l20 lab=vss}
C {pfet.sym} 200 -60 0 0 {name=N5 nfin=1 l=20n}
C {lab_pin.sym} 220 -90 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 180 -60 0 0 {name=l22 lab=band1}
C {lab_pin.sym} 220 -30 0 0 {name=l23 lab=band1_b}
C {lab_pin.sym} 220 -60 0 0 {name=l24 lab=vdd}
C {nfet.sym} 200 60 0 0 {name=N6 nfin=1 l=20n}
C {lab_pin.sym} 220 30 0 0 {name=l25 lab=band1_b}
C {lab_pin.sym} 180 60 0 0 {name=l26 lab=band1}
C {lab_pin.sym} 220 90 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 220 60 0 0 {name=l28 lab=vss}
C {wire_cap.sym} 280 60 0 0 {name=Cw3 value=0.15f}
C {lab_pin.sym} 280 30 0 0 {name=l29 lab=band1_b}
C {lab_pin.sym} 280 90 0 0 {name=l30 lab=vss}
C {pfet.sym} 200 240 0 0 {name=N7 nfin=2 l=20n}
C {lab_pin.sym} 220 210 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 180 240 0 0 {name=l32 lab=band1_b}
C {lab_pin.sym} 220 270 0 0 {name=l33 lab=band1_on}
C {lab_pin.sym} 220 240 0 0 {name=l34 lab=vdd}
C {nfet.sym} 200 360 0 0 {name=N8 nfin=2 l=20n}
C {lab_pin.sym} 220 330 0 0 {name=l35 lab=band1_on}
C {lab_pin.sym} 180 360 0 0 {name=l36 lab=band1_b}
C {lab_pin.sym} 220 390 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 220 360 0 0 {name=l38 lab=vss}
C {wire_cap.sym} 280 360 0 0 {name=Cw4 value=0.15f}
C {lab_pin.sym} 280 330 0 0 {name=l39 lab=band1_on}
C {lab_pin.sym} 280 390 0 0 {name=l40 lab=vss}
C {pfet.sym} 400 -60 0 0 {name=N9 nfin=1 l=20n}
C {lab_pin.sym} 420 -90 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 380 -60 0 0 {name=l42 lab=band2}
C {lab_pin.sym} 420 -30 0 0 {name=l43 lab=band2_b}
C {lab_pin.sym} 420 -60 0 0 {name=l44 lab=vdd}
C {nfet.sym} 400 60 0 0 {name=N10 nfin=1 l=20n}
C {lab_pin.sym} 420 30 0 0 {name=l45 lab=band2_b}
C {lab_pin.sym} 380 60 0 0 {name=l46 lab=band2}
C {lab_pin.sym} 420 90 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 420 60 0 0 {name=l48 lab=vss}
C {wire_cap.sym} 480 60 0 0 {name=Cw5 value=0.15f}
C {lab_pin.sym} 480 30 0 0 {name=l49 lab=band2_b}
C {lab_pin.sym} 480 90 0 0 {name=l50 lab=vss}
C {pfet.sym} 400 240 0 0 {name=N11 nfin=4 l=20n}
C {lab_pin.sym} 420 210 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 380 240 0 0 {name=l52 lab=band2_b}
C {lab_pin.sym} 420 270 0 0 {name=l53 lab=band2_on}
C {lab_pin.sym} 420 240 0 0 {name=l54 lab=vdd}
C {nfet.sym} 400 360 0 0 {name=N12 nfin=4 l=20n}
C {lab_pin.sym} 420 330 0 0 {name=l55 lab=band2_on}
C {lab_pin.sym} 380 360 0 0 {name=l56 lab=band2_b}
C {lab_pin.sym} 420 390 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 420 360 0 0 {name=l58 lab=vss}
C {wire_cap.sym} 480 360 0 0 {name=Cw6 value=0.15f}
C {lab_pin.sym} 480 330 0 0 {name=l59 lab=band2_on}
C {lab_pin.sym} 480 390 0 0 {name=l60 lab=vss}
C {pfet.sym} 600 -60 0 0 {name=N13 nfin=1 l=20n}
C {lab_pin.sym} 620 -90 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 580 -60 0 0 {name=l62 lab=band3}
C {lab_pin.sym} 620 -30 0 0 {name=l63 lab=band3_b}
C {lab_pin.sym} 620 -60 0 0 {name=l64 lab=vdd}
C {nfet.sym} 600 60 0 0 {name=N14 nfin=1 l=20n}
C {lab_pin.sym} 620 30 0 0 {name=l65 lab=band3_b}
C {lab_pin.sym} 580 60 0 0 {name=l66 lab=band3}
C {lab_pin.sym} 620 90 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 620 60 0 0 {name=l68 lab=vss}
C {wire_cap.sym} 680 60 0 0 {name=Cw7 value=0.15f}
C {lab_pin.sym} 680 30 0 0 {name=l69 lab=band3_b}
C {lab_pin.sym} 680 90 0 0 {name=l70 lab=vss}
C {pfet.sym} 600 240 0 0 {name=N15 nfin=8 l=20n}
C {lab_pin.sym} 620 210 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 580 240 0 0 {name=l72 lab=band3_b}
C {lab_pin.sym} 620 270 0 0 {name=l73 lab=band3_on}
C {lab_pin.sym} 620 240 0 0 {name=l74 lab=vdd}
C {nfet.sym} 600 360 0 0 {name=N16 nfin=8 l=20n}
C {lab_pin.sym} 620 330 0 0 {name=l75 lab=band3_on}
C {lab_pin.sym} 580 360 0 0 {name=l76 lab=band3_b}
C {lab_pin.sym} 620 390 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 620 360 0 0 {name=l78 lab=vss}
C {wire_cap.sym} 680 360 0 0 {name=Cw8 value=0.15f}
C {lab_pin.sym} 680 330 0 0 {name=l79 lab=band3_on}
C {lab_pin.sym} 680 390 0 0 {name=l80 lab=vss}
C {pfet.sym} 800 -60 0 0 {name=N17 nfin=1 l=20n}
C {lab_pin.sym} 820 -90 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 780 -60 0 0 {name=l82 lab=band4}
C {lab_pin.sym} 820 -30 0 0 {name=l83 lab=band4_b}
C {lab_pin.sym} 820 -60 0 0 {name=l84 lab=vdd}
C {nfet.sym} 800 60 0 0 {name=N18 nfin=1 l=20n}
C {lab_pin.sym} 820 30 0 0 {name=l85 lab=band4_b}
C {lab_pin.sym} 780 60 0 0 {name=l86 lab=band4}
C {lab_pin.sym} 820 90 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 820 60 0 0 {name=l88 lab=vss}
C {wire_cap.sym} 880 60 0 0 {name=Cw9 value=0.15f}
C {lab_pin.sym} 880 30 0 0 {name=l89 lab=band4_b}
C {lab_pin.sym} 880 90 0 0 {name=l90 lab=vss}
C {pfet.sym} 800 240 0 0 {name=N19 nfin=16 l=20n}
C {lab_pin.sym} 820 210 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 780 240 0 0 {name=l92 lab=band4_b}
C {lab_pin.sym} 820 270 0 0 {name=l93 lab=band4_on}
C {lab_pin.sym} 820 240 0 0 {name=l94 lab=vdd}
C {nfet.sym} 800 360 0 0 {name=N20 nfin=16 l=20n}
C {lab_pin.sym} 820 330 0 0 {name=l95 lab=band4_on}
C {lab_pin.sym} 780 360 0 0 {name=l96 lab=band4_b}
C {lab_pin.sym} 820 390 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 820 360 0 0 {name=l98 lab=vss}
C {wire_cap.sym} 880 360 0 0 {name=Cw10 value=0.15f}
C {lab_pin.sym} 880 330 0 0 {name=l99 lab=band4_on}
C {lab_pin.sym} 880 390 0 0 {name=l100 lab=vss}
C {pfet.sym} 1000 -60 0 0 {name=N21 nfin=1 l=20n}
C {lab_pin.sym} 1020 -90 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 980 -60 0 0 {name=l102 lab=fine0}
C {lab_pin.sym} 1020 -30 0 0 {name=l103 lab=fine0_b}
C {lab_pin.sym} 1020 -60 0 0 {name=l104 lab=vdd}
C {nfet.sym} 1000 60 0 0 {name=N22 nfin=1 l=20n}
C {lab_pin.sym} 1020 30 0 0 {name=l105 lab=fine0_b}
C {lab_pin.sym} 980 60 0 0 {name=l106 lab=fine0}
C {lab_pin.sym} 1020 90 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1020 60 0 0 {name=l108 lab=vss}
C {wire_cap.sym} 1080 60 0 0 {name=Cw11 value=0.15f}
C {lab_pin.sym} 1080 30 0 0 {name=l109 lab=fine0_b}
C {lab_pin.sym} 1080 90 0 0 {name=l110 lab=vss}
C {pfet.sym} 1000 240 0 0 {name=N23 nfin=1 l=20n}
C {lab_pin.sym} 1020 210 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 980 240 0 0 {name=l112 lab=fine0_b}
C {lab_pin.sym} 1020 270 0 0 {name=l113 lab=fine0_on}
C {lab_pin.sym} 1020 240 0 0 {name=l114 lab=vdd}
C {nfet.sym} 1000 360 0 0 {name=N24 nfin=1 l=20n}
C {lab_pin.sym} 1020 330 0 0 {name=l115 lab=fine0_on}
C {lab_pin.sym} 980 360 0 0 {name=l116 lab=fine0_b}
C {lab_pin.sym} 1020 390 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 1020 360 0 0 {name=l118 lab=vss}
C {wire_cap.sym} 1080 360 0 0 {name=Cw12 value=0.15f}
C {lab_pin.sym} 1080 330 0 0 {name=l119 lab=fine0_on}
C {lab_pin.sym} 1080 390 0 0 {name=l120 lab=vss}
C {pfet.sym} 1200 -60 0 0 {name=N25 nfin=1 l=20n}
C {lab_pin.sym} 1220 -90 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1180 -60 0 0 {name=l122 lab=fine1}
C {lab_pin.sym} 1220 -30 0 0 {name=l123 lab=fine1_b}
C {lab_pin.sym} 1220 -60 0 0 {name=l124 lab=vdd}
C {nfet.sym} 1200 60 0 0 {name=N26 nfin=1 l=20n}
C {lab_pin.sym} 1220 30 0 0 {name=l125 lab=fine1_b}
C {lab_pin.sym} 1180 60 0 0 {name=l126 lab=fine1}
C {lab_pin.sym} 1220 90 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1220 60 0 0 {name=l128 lab=vss}
C {wire_cap.sym} 1280 60 0 0 {name=Cw13 value=0.15f}
C {lab_pin.sym} 1280 30 0 0 {name=l129 lab=fine1_b}
C {lab_pin.sym} 1280 90 0 0 {name=l130 lab=vss}
C {pfet.sym} 1200 240 0 0 {name=N27 nfin=1 l=20n}
C {lab_pin.sym} 1220 210 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1180 240 0 0 {name=l132 lab=fine1_b}
C {lab_pin.sym} 1220 270 0 0 {name=l133 lab=fine1_on}
C {lab_pin.sym} 1220 240 0 0 {name=l134 lab=vdd}
C {nfet.sym} 1200 360 0 0 {name=N28 nfin=1 l=20n}
C {lab_pin.sym} 1220 330 0 0 {name=l135 lab=fine1_on}
C {lab_pin.sym} 1180 360 0 0 {name=l136 lab=fine1_b}
C {lab_pin.sym} 1220 390 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 1220 360 0 0 {name=l138 lab=vss}
C {wire_cap.sym} 1280 360 0 0 {name=Cw14 value=0.15f}
C {lab_pin.sym} 1280 330 0 0 {name=l139 lab=fine1_on}
C {lab_pin.sym} 1280 390 0 0 {name=l140 lab=vss}
C {pfet.sym} 1400 -60 0 0 {name=N29 nfin=1 l=20n}
C {lab_pin.sym} 1420 -90 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 1380 -60 0 0 {name=l142 lab=fine2}
C {lab_pin.sym} 1420 -30 0 0 {name=l143 lab=fine2_b}
C {lab_pin.sym} 1420 -60 0 0 {name=l144 lab=vdd}
C {nfet.sym} 1400 60 0 0 {name=N30 nfin=1 l=20n}
C {lab_pin.sym} 1420 30 0 0 {name=l145 lab=fine2_b}
C {lab_pin.sym} 1380 60 0 0 {name=l146 lab=fine2}
C {lab_pin.sym} 1420 90 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1420 60 0 0 {name=l148 lab=vss}
C {wire_cap.sym} 1480 60 0 0 {name=Cw15 value=0.15f}
C {lab_pin.sym} 1480 30 0 0 {name=l149 lab=fine2_b}
C {lab_pin.sym} 1480 90 0 0 {name=l150 lab=vss}
C {pfet.sym} 1400 240 0 0 {name=N31 nfin=1 l=20n}
C {lab_pin.sym} 1420 210 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1380 240 0 0 {name=l152 lab=fine2_b}
C {lab_pin.sym} 1420 270 0 0 {name=l153 lab=fine2_on}
C {lab_pin.sym} 1420 240 0 0 {name=l154 lab=vdd}
C {nfet.sym} 1400 360 0 0 {name=N32 nfin=1 l=20n}
C {lab_pin.sym} 1420 330 0 0 {name=l155 lab=fine2_on}
C {lab_pin.sym} 1380 360 0 0 {name=l156 lab=fine2_b}
C {lab_pin.sym} 1420 390 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 1420 360 0 0 {name=l158 lab=vss}
C {wire_cap.sym} 1480 360 0 0 {name=Cw16 value=0.15f}
C {lab_pin.sym} 1480 330 0 0 {name=l159 lab=fine2_on}
C {lab_pin.sym} 1480 390 0 0 {name=l160 lab=vss}
C {pfet.sym} 1600 -60 0 0 {name=N33 nfin=1 l=20n}
C {lab_pin.sym} 1620 -90 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1580 -60 0 0 {name=l162 lab=fine3}
C {lab_pin.sym} 1620 -30 0 0 {name=l163 lab=fine3_b}
C {lab_pin.sym} 1620 -60 0 0 {name=l164 lab=vdd}
C {nfet.sym} 1600 60 0 0 {name=N34 nfin=1 l=20n}
C {lab_pin.sym} 1620 30 0 0 {name=l165 lab=fine3_b}
C {lab_pin.sym} 1580 60 0 0 {name=l166 lab=fine3}
C {lab_pin.sym} 1620 90 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1620 60 0 0 {name=l168 lab=vss}
C {wire_cap.sym} 1680 60 0 0 {name=Cw17 value=0.15f}
C {lab_pin.sym} 1680 30 0 0 {name=l169 lab=fine3_b}
C {lab_pin.sym} 1680 90 0 0 {name=l170 lab=vss}
C {pfet.sym} 1600 240 0 0 {name=N35 nfin=2 l=20n}
C {lab_pin.sym} 1620 210 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 1580 240 0 0 {name=l172 lab=fine3_b}
C {lab_pin.sym} 1620 270 0 0 {name=l173 lab=fine3_on}
C {lab_pin.sym} 1620 240 0 0 {name=l174 lab=vdd}
C {nfet.sym} 1600 360 0 0 {name=N36 nfin=2 l=20n}
C {lab_pin.sym} 1620 330 0 0 {name=l175 lab=fine3_on}
C {lab_pin.sym} 1580 360 0 0 {name=l176 lab=fine3_b}
C {lab_pin.sym} 1620 390 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 1620 360 0 0 {name=l178 lab=vss}
C {wire_cap.sym} 1680 360 0 0 {name=Cw18 value=0.15f}
C {lab_pin.sym} 1680 330 0 0 {name=l179 lab=fine3_on}
C {lab_pin.sym} 1680 390 0 0 {name=l180 lab=vss}
C {pfet.sym} 1800 -60 0 0 {name=N37 nfin=1 l=20n}
C {lab_pin.sym} 1820 -90 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1780 -60 0 0 {name=l182 lab=fine4}
C {lab_pin.sym} 1820 -30 0 0 {name=l183 lab=fine4_b}
C {lab_pin.sym} 1820 -60 0 0 {name=l184 lab=vdd}
C {nfet.sym} 1800 60 0 0 {name=N38 nfin=1 l=20n}
C {lab_pin.sym} 1820 30 0 0 {name=l185 lab=fine4_b}
C {lab_pin.sym} 1780 60 0 0 {name=l186 lab=fine4}
C {lab_pin.sym} 1820 90 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1820 60 0 0 {name=l188 lab=vss}
C {wire_cap.sym} 1880 60 0 0 {name=Cw19 value=0.15f}
C {lab_pin.sym} 1880 30 0 0 {name=l189 lab=fine4_b}
C {lab_pin.sym} 1880 90 0 0 {name=l190 lab=vss}
C {pfet.sym} 1800 240 0 0 {name=N39 nfin=4 l=20n}
C {lab_pin.sym} 1820 210 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 1780 240 0 0 {name=l192 lab=fine4_b}
C {lab_pin.sym} 1820 270 0 0 {name=l193 lab=fine4_on}
C {lab_pin.sym} 1820 240 0 0 {name=l194 lab=vdd}
C {nfet.sym} 1800 360 0 0 {name=N40 nfin=4 l=20n}
C {lab_pin.sym} 1820 330 0 0 {name=l195 lab=fine4_on}
C {lab_pin.sym} 1780 360 0 0 {name=l196 lab=fine4_b}
C {lab_pin.sym} 1820 390 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 1820 360 0 0 {name=l198 lab=vss}
C {wire_cap.sym} 1880 360 0 0 {name=Cw20 value=0.15f}
C {lab_pin.sym} 1880 330 0 0 {name=l199 lab=fine4_on}
C {lab_pin.sym} 1880 390 0 0 {name=l200 lab=vss}
C {pfet.sym} 2000 -60 0 0 {name=N41 nfin=2 l=20n}
C {lab_pin.sym} 2020 -90 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 1980 -60 0 0 {name=l202 lab=fine5}
C {lab_pin.sym} 2020 -30 0 0 {name=l203 lab=fine5_b}
C {lab_pin.sym} 2020 -60 0 0 {name=l204 lab=vdd}
C {nfet.sym} 2000 60 0 0 {name=N42 nfin=2 l=20n}
C {lab_pin.sym} 2020 30 0 0 {name=l205 lab=fine5_b}
C {lab_pin.sym} 1980 60 0 0 {name=l206 lab=fine5}
C {lab_pin.sym} 2020 90 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 2020 60 0 0 {name=l208 lab=vss}
C {wire_cap.sym} 2080 60 0 0 {name=Cw21 value=0.15f}
C {lab_pin.sym} 2080 30 0 0 {name=l209 lab=fine5_b}
C {lab_pin.sym} 2080 90 0 0 {name=l210 lab=vss}
C {pfet.sym} 2000 240 0 0 {name=N43 nfin=8 l=20n}
C {lab_pin.sym} 2020 210 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1980 240 0 0 {name=l212 lab=fine5_b}
C {lab_pin.sym} 2020 270 0 0 {name=l213 lab=fine5_on}
C {lab_pin.sym} 2020 240 0 0 {name=l214 lab=vdd}
C {nfet.sym} 2000 360 0 0 {name=N44 nfin=8 l=20n}
C {lab_pin.sym} 2020 330 0 0 {name=l215 lab=fine5_on}
C {lab_pin.sym} 1980 360 0 0 {name=l216 lab=fine5_b}
C {lab_pin.sym} 2020 390 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 2020 360 0 0 {name=l218 lab=vss}
C {wire_cap.sym} 2080 360 0 0 {name=Cw22 value=0.15f}
C {lab_pin.sym} 2080 330 0 0 {name=l219 lab=fine5_on}
C {lab_pin.sym} 2080 390 0 0 {name=l220 lab=vss}
C {pfet.sym} 2200 -60 0 0 {name=N45 nfin=4 l=20n}
C {lab_pin.sym} 2220 -90 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 2180 -60 0 0 {name=l222 lab=fine6}
C {lab_pin.sym} 2220 -30 0 0 {name=l223 lab=fine6_b}
C {lab_pin.sym} 2220 -60 0 0 {name=l224 lab=vdd}
C {nfet.sym} 2200 60 0 0 {name=N46 nfin=4 l=20n}
C {lab_pin.sym} 2220 30 0 0 {name=l225 lab=fine6_b}
C {lab_pin.sym} 2180 60 0 0 {name=l226 lab=fine6}
C {lab_pin.sym} 2220 90 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 2220 60 0 0 {name=l228 lab=vss}
C {wire_cap.sym} 2280 60 0 0 {name=Cw23 value=0.15f}
C {lab_pin.sym} 2280 30 0 0 {name=l229 lab=fine6_b}
C {lab_pin.sym} 2280 90 0 0 {name=l230 lab=vss}
C {pfet.sym} 2200 240 0 0 {name=N47 nfin=16 l=20n}
C {lab_pin.sym} 2220 210 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 2180 240 0 0 {name=l232 lab=fine6_b}
C {lab_pin.sym} 2220 270 0 0 {name=l233 lab=fine6_on}
C {lab_pin.sym} 2220 240 0 0 {name=l234 lab=vdd}
C {nfet.sym} 2200 360 0 0 {name=N48 nfin=16 l=20n}
C {lab_pin.sym} 2220 330 0 0 {name=l235 lab=fine6_on}
C {lab_pin.sym} 2180 360 0 0 {name=l236 lab=fine6_b}
C {lab_pin.sym} 2220 390 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 2220 360 0 0 {name=l238 lab=vss}
C {wire_cap.sym} 2280 360 0 0 {name=Cw24 value=0.15f}
C {lab_pin.sym} 2280 330 0 0 {name=l239 lab=fine6_on}
C {lab_pin.sym} 2280 390 0 0 {name=l240 lab=vss}
C {pfet.sym} 2400 -60 0 0 {name=N49 nfin=1 l=20n}
C {lab_pin.sym} 2420 -90 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 2380 -60 0 0 {name=l242 lab=en}
C {lab_pin.sym} 2420 -30 0 0 {name=l243 lab=en_b}
C {lab_pin.sym} 2420 -60 0 0 {name=l244 lab=vdd}
C {nfet.sym} 2400 60 0 0 {name=N50 nfin=1 l=20n}
C {lab_pin.sym} 2420 30 0 0 {name=l245 lab=en_b}
C {lab_pin.sym} 2380 60 0 0 {name=l246 lab=en}
C {lab_pin.sym} 2420 90 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 2420 60 0 0 {name=l248 lab=vss}
C {wire_cap.sym} 2480 60 0 0 {name=Cw25 value=0.15f}
C {lab_pin.sym} 2480 30 0 0 {name=l249 lab=en_b}
C {lab_pin.sym} 2480 90 0 0 {name=l250 lab=vss}
C {pfet.sym} 2400 240 0 0 {name=N51 nfin=4 l=20n}
C {lab_pin.sym} 2420 210 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 2380 240 0 0 {name=l252 lab=en_b}
C {lab_pin.sym} 2420 270 0 0 {name=l253 lab=en_on}
C {lab_pin.sym} 2420 240 0 0 {name=l254 lab=vdd}
C {nfet.sym} 2400 360 0 0 {name=N52 nfin=4 l=20n}
C {lab_pin.sym} 2420 330 0 0 {name=l255 lab=en_on}
C {lab_pin.sym} 2380 360 0 0 {name=l256 lab=en_b}
C {lab_pin.sym} 2420 390 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 2420 360 0 0 {name=l258 lab=vss}
C {wire_cap.sym} 2480 360 0 0 {name=Cw26 value=0.15f}
C {lab_pin.sym} 2480 330 0 0 {name=l259 lab=en_on}
C {lab_pin.sym} 2480 390 0 0 {name=l260 lab=vss}
T {ring of 80-fin stages, ample charge keeps flicker jitter low at about 1.4 mW} 0 540 0 0 0.2 0.2 {}
T {nand stage, en low holds ring1 high. Stacked nfets doubled, pfets at 88 to centre the lane duty cycle} 0 570 0 0 0.2 0.2 {}
T {taps of 4/5 fins keep the clk and div loads off the ring, p a little wider for duty cycle} 1100 600 0 0 0.2 0.2 {}
C {pfet.sym} 0 740 0 0 {name=N53 nfin=88 l=20n}
C {lab_pin.sym} 20 710 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} -20 740 0 0 {name=l262 lab=ring3}
C {lab_pin.sym} 20 770 0 0 {name=l263 lab=ring1}
C {lab_pin.sym} 20 740 0 0 {name=l264 lab=vdd}
C {pfet.sym} 200 740 0 0 {name=N54 nfin=88 l=20n}
C {lab_pin.sym} 220 710 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 180 740 0 0 {name=l266 lab=en_on}
C {lab_pin.sym} 220 770 0 0 {name=l267 lab=ring1}
C {lab_pin.sym} 220 740 0 0 {name=l268 lab=vdd}
C {nfet.sym} 0 860 0 0 {name=N55 nfin=160 l=20n}
C {lab_pin.sym} 20 830 0 0 {name=l269 lab=ring1}
C {lab_pin.sym} -20 860 0 0 {name=l270 lab=ring3}
C {lab_pin.sym} 20 890 0 0 {name=l271 lab=stack}
C {lab_pin.sym} 20 860 0 0 {name=l272 lab=vss}
C {nfet.sym} 0 980 0 0 {name=N56 nfin=160 l=20n}
C {lab_pin.sym} 20 950 0 0 {name=l273 lab=stack}
C {lab_pin.sym} -20 980 0 0 {name=l274 lab=en_on}
C {lab_pin.sym} 20 1010 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 20 980 0 0 {name=l276 lab=vss}
C {wire_cap.sym} 300 860 0 0 {name=Cw27 value=0.15f}
C {lab_pin.sym} 300 830 0 0 {name=l277 lab=ring1}
C {lab_pin.sym} 300 890 0 0 {name=l278 lab=vss}
C {wire_cap.sym} 300 1040 0 0 {name=Cw28 value=0.15f}
C {lab_pin.sym} 300 1010 0 0 {name=l279 lab=stack}
C {lab_pin.sym} 300 1070 0 0 {name=l280 lab=vss}
C {pfet.sym} 500 740 0 0 {name=N57 nfin=80 l=20n}
C {lab_pin.sym} 520 710 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 480 740 0 0 {name=l282 lab=ring1}
C {lab_pin.sym} 520 770 0 0 {name=l283 lab=ring2}
C {lab_pin.sym} 520 740 0 0 {name=l284 lab=vdd}
C {nfet.sym} 500 860 0 0 {name=N58 nfin=80 l=20n}
C {lab_pin.sym} 520 830 0 0 {name=l285 lab=ring2}
C {lab_pin.sym} 480 860 0 0 {name=l286 lab=ring1}
C {lab_pin.sym} 520 890 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 520 860 0 0 {name=l288 lab=vss}
C {wire_cap.sym} 580 860 0 0 {name=Cw29 value=0.15f}
C {lab_pin.sym} 580 830 0 0 {name=l289 lab=ring2}
C {lab_pin.sym} 580 890 0 0 {name=l290 lab=vss}
C {pfet.sym} 800 740 0 0 {name=N59 nfin=80 l=20n}
C {lab_pin.sym} 820 710 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 780 740 0 0 {name=l292 lab=ring2}
C {lab_pin.sym} 820 770 0 0 {name=l293 lab=ring3}
C {lab_pin.sym} 820 740 0 0 {name=l294 lab=vdd}
C {nfet.sym} 800 860 0 0 {name=N60 nfin=80 l=20n}
C {lab_pin.sym} 820 830 0 0 {name=l295 lab=ring3}
C {lab_pin.sym} 780 860 0 0 {name=l296 lab=ring2}
C {lab_pin.sym} 820 890 0 0 {name=l297 lab=vss}
C {lab_pin.sym} 820 860 0 0 {name=l298 lab=vss}
C {wire_cap.sym} 880 860 0 0 {name=Cw30 value=0.15f}
C {lab_pin.sym} 880 830 0 0 {name=l299 lab=ring3}
C {lab_pin.sym} 880 890 0 0 {name=l300 lab=vss}
C {cap.sym} 2200 800 0 0 {name=Cfix1 value=24.5f}
C {lab_pin.sym} 2200 770 0 0 {name=l301 lab=ring1}
C {lab_pin.sym} 2200 830 0 0 {name=l302 lab=vss}
C {cap.sym} 2400 800 0 0 {name=Cfix2 value=24.5f}
C {lab_pin.sym} 2400 770 0 0 {name=l303 lab=ring2}
C {lab_pin.sym} 2400 830 0 0 {name=l304 lab=vss}
C {cap.sym} 2600 800 0 0 {name=Cfix3 value=24.5f}
C {lab_pin.sym} 2600 770 0 0 {name=l305 lab=ring3}
C {lab_pin.sym} 2600 830 0 0 {name=l306 lab=vss}
T {fixed load of 24.5 fF puts band 0 about 10% above 6 GHz at ss_wire2 and band 31 about 13% below 4 GHz at ff} 2200 600 0 0 0.2 0.2 {}
C {pfet.sym} 1100 740 0 0 {name=N61 nfin=5 l=20n}
C {lab_pin.sym} 1120 710 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 1080 740 0 0 {name=l308 lab=ring2}
C {lab_pin.sym} 1120 770 0 0 {name=l309 lab=clk_b}
C {lab_pin.sym} 1120 740 0 0 {name=l310 lab=vdd}
C {nfet.sym} 1100 860 0 0 {name=N62 nfin=4 l=20n}
C {lab_pin.sym} 1120 830 0 0 {name=l311 lab=clk_b}
C {lab_pin.sym} 1080 860 0 0 {name=l312 lab=ring2}
C {lab_pin.sym} 1120 890 0 0 {name=l313 lab=vss}
C {lab_pin.sym} 1120 860 0 0 {name=l314 lab=vss}
C {wire_cap.sym} 1180 860 0 0 {name=Cw31 value=0.15f}
C {lab_pin.sym} 1180 830 0 0 {name=l315 lab=clk_b}
C {lab_pin.sym} 1180 890 0 0 {name=l316 lab=vss}
C {pfet.sym} 1300 740 0 0 {name=N63 nfin=10 l=20n}
C {lab_pin.sym} 1320 710 0 0 {name=l317 lab=vdd}
C {lab_pin.sym} 1280 740 0 0 {name=l318 lab=clk_b}
C {lab_pin.sym} 1320 770 0 0 {name=l319 lab=clk}
C {lab_pin.sym} 1320 740 0 0 {name=l320 lab=vdd}
C {nfet.sym} 1300 860 0 0 {name=N64 nfin=8 l=20n}
C {lab_pin.sym} 1320 830 0 0 {name=l321 lab=clk}
C {lab_pin.sym} 1280 860 0 0 {name=l322 lab=clk_b}
C {lab_pin.sym} 1320 890 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 1320 860 0 0 {name=l324 lab=vss}
C {wire_cap.sym} 1380 860 0 0 {name=Cw32 value=0.15f}
C {lab_pin.sym} 1380 830 0 0 {name=l325 lab=clk}
C {lab_pin.sym} 1380 890 0 0 {name=l326 lab=vss}
C {pfet.sym} 1600 740 0 0 {name=N65 nfin=5 l=20n}
C {lab_pin.sym} 1620 710 0 0 {name=l327 lab=vdd}
C {lab_pin.sym} 1580 740 0 0 {name=l328 lab=ring3}
C {lab_pin.sym} 1620 770 0 0 {name=l329 lab=div_b}
C {lab_pin.sym} 1620 740 0 0 {name=l330 lab=vdd}
C {nfet.sym} 1600 860 0 0 {name=N66 nfin=4 l=20n}
C {lab_pin.sym} 1620 830 0 0 {name=l331 lab=div_b}
C {lab_pin.sym} 1580 860 0 0 {name=l332 lab=ring3}
C {lab_pin.sym} 1620 890 0 0 {name=l333 lab=vss}
C {lab_pin.sym} 1620 860 0 0 {name=l334 lab=vss}
C {wire_cap.sym} 1680 860 0 0 {name=Cw33 value=0.15f}
C {lab_pin.sym} 1680 830 0 0 {name=l335 lab=div_b}
C {lab_pin.sym} 1680 890 0 0 {name=l336 lab=vss}
C {pfet.sym} 1800 740 0 0 {name=N67 nfin=7 l=20n}
C {lab_pin.sym} 1820 710 0 0 {name=l337 lab=vdd}
C {lab_pin.sym} 1780 740 0 0 {name=l338 lab=div_b}
C {lab_pin.sym} 1820 770 0 0 {name=l339 lab=div}
C {lab_pin.sym} 1820 740 0 0 {name=l340 lab=vdd}
C {nfet.sym} 1800 860 0 0 {name=N68 nfin=6 l=20n}
C {lab_pin.sym} 1820 830 0 0 {name=l341 lab=div}
C {lab_pin.sym} 1780 860 0 0 {name=l342 lab=div_b}
C {lab_pin.sym} 1820 890 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 1820 860 0 0 {name=l344 lab=vss}
C {wire_cap.sym} 1880 860 0 0 {name=Cw34 value=0.15f}
C {lab_pin.sym} 1880 830 0 0 {name=l345 lab=div}
C {lab_pin.sym} 1880 890 0 0 {name=l346 lab=vss}
T {coarse unit 11.2 fF on 32 fins keeps the switch RC near 2 ps. Bit k has 2^k units of capacitance and fins} 0 1260 0 0 0.2 0.2 {}
T {each coarse far plate carries its 0.15 fF wire load. One fixed load per plate widens the band steps at the carries of the band code, which the pads below the banks correct} 0 1290 0 0 0.2 0.2 {}
T {fine bank: a pfet whose gate is the ring node and whose source and drain are the code bit. A high bit gives it a channel while the node is low, so it adds load. No far plate, no bias} 1000 1260 0 0 0.2 0.2 {}
T {a resistor to vdd holds every off coarse plate at vdd with its switch junction reverse biased. A floating plate kept the charge of its last switching, which moved the ring by two fine codes} 2400 1260 0 0 0.2 0.2 {}
T {R times switch fins is 2 Mohm, so the coarse bank keeps its binary weights} 2400 1290 0 0 0.2 0.2 {}
T {R C is about 0.8 ns, so a plate settles within 5 ns of a code change. Larger R left the plates unsettled in the preset window, smaller R loads the ring} 2400 1320 0 0 0.2 0.2 {}
C {cap.sym} 0 1400 0 0 {name=Cband0_1 value=11.2f}
C {res.sym} 140 1460 0 0 {name=Rband0_1 value=62.5e3}
C {lab_pin.sym} 140 1430 0 0 {name=l2000 lab=vdd}
C {lab_pin.sym} 140 1490 0 0 {name=l2001 lab=ring1_band0}
C {lab_pin.sym} 0 1370 0 0 {name=l347 lab=ring1}
C {lab_pin.sym} 0 1430 0 0 {name=l348 lab=ring1_band0}
C {nfet.sym} 60 1520 0 0 {name=N69 nfin=32 l=20n}
C {lab_pin.sym} 80 1490 0 0 {name=l349 lab=ring1_band0}
C {lab_pin.sym} 40 1520 0 0 {name=l350 lab=band0_on}
C {lab_pin.sym} 80 1550 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 80 1520 0 0 {name=l352 lab=vss}
C {cap.sym} 200 1400 0 0 {name=Cband1_1 value=22.4f}
C {res.sym} 340 1460 0 0 {name=Rband1_1 value=31.25e3}
C {lab_pin.sym} 340 1430 0 0 {name=l2002 lab=vdd}
C {lab_pin.sym} 340 1490 0 0 {name=l2003 lab=ring1_band1}
C {lab_pin.sym} 200 1370 0 0 {name=l353 lab=ring1}
C {lab_pin.sym} 200 1430 0 0 {name=l354 lab=ring1_band1}
C {nfet.sym} 260 1520 0 0 {name=N70 nfin=64 l=20n}
C {lab_pin.sym} 280 1490 0 0 {name=l355 lab=ring1_band1}
C {lab_pin.sym} 240 1520 0 0 {name=l356 lab=band1_on}
C {lab_pin.sym} 280 1550 0 0 {name=l357 lab=vss}
C {lab_pin.sym} 280 1520 0 0 {name=l358 lab=vss}
C {cap.sym} 400 1400 0 0 {name=Cband2_1 value=44.8f}
C {res.sym} 540 1460 0 0 {name=Rband2_1 value=15.625e3}
C {lab_pin.sym} 540 1430 0 0 {name=l2004 lab=vdd}
C {lab_pin.sym} 540 1490 0 0 {name=l2005 lab=ring1_band2}
C {lab_pin.sym} 400 1370 0 0 {name=l359 lab=ring1}
C {lab_pin.sym} 400 1430 0 0 {name=l360 lab=ring1_band2}
C {nfet.sym} 460 1520 0 0 {name=N71 nfin=128 l=20n}
C {lab_pin.sym} 480 1490 0 0 {name=l361 lab=ring1_band2}
C {lab_pin.sym} 440 1520 0 0 {name=l362 lab=band2_on}
C {lab_pin.sym} 480 1550 0 0 {name=l363 lab=vss}
C {lab_pin.sym} 480 1520 0 0 {name=l364 lab=vss}
C {cap.sym} 600 1400 0 0 {name=Cband3_1 value=89.6f}
C {res.sym} 740 1460 0 0 {name=Rband3_1 value=7.8125e3}
C {lab_pin.sym} 740 1430 0 0 {name=l2006 lab=vdd}
C {lab_pin.sym} 740 1490 0 0 {name=l2007 lab=ring1_band3}
C {lab_pin.sym} 600 1370 0 0 {name=l365 lab=ring1}
C {lab_pin.sym} 600 1430 0 0 {name=l366 lab=ring1_band3}
C {nfet.sym} 660 1520 0 0 {name=N72 nfin=256 l=20n}
C {lab_pin.sym} 680 1490 0 0 {name=l367 lab=ring1_band3}
C {lab_pin.sym} 640 1520 0 0 {name=l368 lab=band3_on}
C {lab_pin.sym} 680 1550 0 0 {name=l369 lab=vss}
C {lab_pin.sym} 680 1520 0 0 {name=l370 lab=vss}
C {cap.sym} 800 1400 0 0 {name=Cband4_1 value=179.2f}
C {res.sym} 940 1460 0 0 {name=Rband4_1 value=3.90625e3}
C {lab_pin.sym} 940 1430 0 0 {name=l2008 lab=vdd}
C {lab_pin.sym} 940 1490 0 0 {name=l2009 lab=ring1_band4}
C {lab_pin.sym} 800 1370 0 0 {name=l371 lab=ring1}
C {lab_pin.sym} 800 1430 0 0 {name=l372 lab=ring1_band4}
C {nfet.sym} 860 1520 0 0 {name=N73 nfin=512 l=20n}
C {lab_pin.sym} 880 1490 0 0 {name=l373 lab=ring1_band4}
C {lab_pin.sym} 840 1520 0 0 {name=l374 lab=band4_on}
C {lab_pin.sym} 880 1550 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 880 1520 0 0 {name=l376 lab=vss}
C {cap.sym} 0 1800 0 0 {name=Cband0_2 value=11.2f}
C {res.sym} 140 1860 0 0 {name=Rband0_2 value=62.5e3}
C {lab_pin.sym} 140 1830 0 0 {name=l2024 lab=vdd}
C {lab_pin.sym} 140 1890 0 0 {name=l2025 lab=ring2_band0}
C {lab_pin.sym} 0 1770 0 0 {name=l419 lab=ring2}
C {lab_pin.sym} 0 1830 0 0 {name=l420 lab=ring2_band0}
C {nfet.sym} 60 1920 0 0 {name=N81 nfin=32 l=20n}
C {lab_pin.sym} 80 1890 0 0 {name=l421 lab=ring2_band0}
C {lab_pin.sym} 40 1920 0 0 {name=l422 lab=band0_on}
C {lab_pin.sym} 80 1950 0 0 {name=l423 lab=vss}
C {lab_pin.sym} 80 1920 0 0 {name=l424 lab=vss}
C {cap.sym} 200 1800 0 0 {name=Cband1_2 value=22.4f}
C {res.sym} 340 1860 0 0 {name=Rband1_2 value=31.25e3}
C {lab_pin.sym} 340 1830 0 0 {name=l2026 lab=vdd}
C {lab_pin.sym} 340 1890 0 0 {name=l2027 lab=ring2_band1}
C {lab_pin.sym} 200 1770 0 0 {name=l425 lab=ring2}
C {lab_pin.sym} 200 1830 0 0 {name=l426 lab=ring2_band1}
C {nfet.sym} 260 1920 0 0 {name=N82 nfin=64 l=20n}
C {lab_pin.sym} 280 1890 0 0 {name=l427 lab=ring2_band1}
C {lab_pin.sym} 240 1920 0 0 {name=l428 lab=band1_on}
C {lab_pin.sym} 280 1950 0 0 {name=l429 lab=vss}
C {lab_pin.sym} 280 1920 0 0 {name=l430 lab=vss}
C {cap.sym} 400 1800 0 0 {name=Cband2_2 value=44.8f}
C {res.sym} 540 1860 0 0 {name=Rband2_2 value=15.625e3}
C {lab_pin.sym} 540 1830 0 0 {name=l2028 lab=vdd}
C {lab_pin.sym} 540 1890 0 0 {name=l2029 lab=ring2_band2}
C {lab_pin.sym} 400 1770 0 0 {name=l431 lab=ring2}
C {lab_pin.sym} 400 1830 0 0 {name=l432 lab=ring2_band2}
C {nfet.sym} 460 1920 0 0 {name=N83 nfin=128 l=20n}
C {lab_pin.sym} 480 1890 0 0 {name=l433 lab=ring2_band2}
C {lab_pin.sym} 440 1920 0 0 {name=l434 lab=band2_on}
C {lab_pin.sym} 480 1950 0 0 {name=l435 lab=vss}
C {lab_pin.sym} 480 1920 0 0 {name=l436 lab=vss}
C {cap.sym} 600 1800 0 0 {name=Cband3_2 value=89.6f}
C {res.sym} 740 1860 0 0 {name=Rband3_2 value=7.8125e3}
C {lab_pin.sym} 740 1830 0 0 {name=l2030 lab=vdd}
C {lab_pin.sym} 740 1890 0 0 {name=l2031 lab=ring2_band3}
C {lab_pin.sym} 600 1770 0 0 {name=l437 lab=ring2}
C {lab_pin.sym} 600 1830 0 0 {name=l438 lab=ring2_band3}
C {nfet.sym} 660 1920 0 0 {name=N84 nfin=256 l=20n}
C {lab_pin.sym} 680 1890 0 0 {name=l439 lab=ring2_band3}
C {lab_pin.sym} 640 1920 0 0 {name=l440 lab=band3_on}
C {lab_pin.sym} 680 1950 0 0 {name=l441 lab=vss}
C {lab_pin.sym} 680 1920 0 0 {name=l442 lab=vss}
C {cap.sym} 800 1800 0 0 {name=Cband4_2 value=179.2f}
C {res.sym} 940 1860 0 0 {name=Rband4_2 value=3.90625e3}
C {lab_pin.sym} 940 1830 0 0 {name=l2032 lab=vdd}
C {lab_pin.sym} 940 1890 0 0 {name=l2033 lab=ring2_band4}
C {lab_pin.sym} 800 1770 0 0 {name=l443 lab=ring2}
C {lab_pin.sym} 800 1830 0 0 {name=l444 lab=ring2_band4}
C {nfet.sym} 860 1920 0 0 {name=N85 nfin=512 l=20n}
C {lab_pin.sym} 880 1890 0 0 {name=l445 lab=ring2_band4}
C {lab_pin.sym} 840 1920 0 0 {name=l446 lab=band4_on}
C {lab_pin.sym} 880 1950 0 0 {name=l447 lab=vss}
C {lab_pin.sym} 880 1920 0 0 {name=l448 lab=vss}
C {cap.sym} 0 2200 0 0 {name=Cband0_3 value=11.2f}
C {res.sym} 140 2260 0 0 {name=Rband0_3 value=62.5e3}
C {lab_pin.sym} 140 2230 0 0 {name=l2048 lab=vdd}
C {lab_pin.sym} 140 2290 0 0 {name=l2049 lab=ring3_band0}
C {lab_pin.sym} 0 2170 0 0 {name=l491 lab=ring3}
C {lab_pin.sym} 0 2230 0 0 {name=l492 lab=ring3_band0}
C {nfet.sym} 60 2320 0 0 {name=N93 nfin=32 l=20n}
C {lab_pin.sym} 80 2290 0 0 {name=l493 lab=ring3_band0}
C {lab_pin.sym} 40 2320 0 0 {name=l494 lab=band0_on}
C {lab_pin.sym} 80 2350 0 0 {name=l495 lab=vss}
C {lab_pin.sym} 80 2320 0 0 {name=l496 lab=vss}
C {cap.sym} 200 2200 0 0 {name=Cband1_3 value=22.4f}
C {res.sym} 340 2260 0 0 {name=Rband1_3 value=31.25e3}
C {lab_pin.sym} 340 2230 0 0 {name=l2050 lab=vdd}
C {lab_pin.sym} 340 2290 0 0 {name=l2051 lab=ring3_band1}
C {lab_pin.sym} 200 2170 0 0 {name=l497 lab=ring3}
C {lab_pin.sym} 200 2230 0 0 {name=l498 lab=ring3_band1}
C {nfet.sym} 260 2320 0 0 {name=N94 nfin=64 l=20n}
C {lab_pin.sym} 280 2290 0 0 {name=l499 lab=ring3_band1}
C {lab_pin.sym} 240 2320 0 0 {name=l500 lab=band1_on}
C {lab_pin.sym} 280 2350 0 0 {name=l501 lab=vss}
C {lab_pin.sym} 280 2320 0 0 {name=l502 lab=vss}
C {cap.sym} 400 2200 0 0 {name=Cband2_3 value=44.8f}
C {res.sym} 540 2260 0 0 {name=Rband2_3 value=15.625e3}
C {lab_pin.sym} 540 2230 0 0 {name=l2052 lab=vdd}
C {lab_pin.sym} 540 2290 0 0 {name=l2053 lab=ring3_band2}
C {lab_pin.sym} 400 2170 0 0 {name=l503 lab=ring3}
C {lab_pin.sym} 400 2230 0 0 {name=l504 lab=ring3_band2}
C {nfet.sym} 460 2320 0 0 {name=N95 nfin=128 l=20n}
C {lab_pin.sym} 480 2290 0 0 {name=l505 lab=ring3_band2}
C {lab_pin.sym} 440 2320 0 0 {name=l506 lab=band2_on}
C {lab_pin.sym} 480 2350 0 0 {name=l507 lab=vss}
C {lab_pin.sym} 480 2320 0 0 {name=l508 lab=vss}
C {cap.sym} 600 2200 0 0 {name=Cband3_3 value=89.6f}
C {res.sym} 740 2260 0 0 {name=Rband3_3 value=7.8125e3}
C {lab_pin.sym} 740 2230 0 0 {name=l2054 lab=vdd}
C {lab_pin.sym} 740 2290 0 0 {name=l2055 lab=ring3_band3}
C {lab_pin.sym} 600 2170 0 0 {name=l509 lab=ring3}
C {lab_pin.sym} 600 2230 0 0 {name=l510 lab=ring3_band3}
C {nfet.sym} 660 2320 0 0 {name=N96 nfin=256 l=20n}
C {lab_pin.sym} 680 2290 0 0 {name=l511 lab=ring3_band3}
C {lab_pin.sym} 640 2320 0 0 {name=l512 lab=band3_on}
C {lab_pin.sym} 680 2350 0 0 {name=l513 lab=vss}
C {lab_pin.sym} 680 2320 0 0 {name=l514 lab=vss}
C {cap.sym} 800 2200 0 0 {name=Cband4_3 value=179.2f}
C {res.sym} 940 2260 0 0 {name=Rband4_3 value=3.90625e3}
C {lab_pin.sym} 940 2230 0 0 {name=l2056 lab=vdd}
C {lab_pin.sym} 940 2290 0 0 {name=l2057 lab=ring3_band4}
C {lab_pin.sym} 800 2170 0 0 {name=l515 lab=ring3}
C {lab_pin.sym} 800 2230 0 0 {name=l516 lab=ring3_band4}
C {nfet.sym} 860 2320 0 0 {name=N97 nfin=512 l=20n}
C {lab_pin.sym} 880 2290 0 0 {name=l517 lab=ring3_band4}
C {lab_pin.sym} 840 2320 0 0 {name=l518 lab=band4_on}
C {lab_pin.sym} 880 2350 0 0 {name=l519 lab=vss}
C {lab_pin.sym} 880 2320 0 0 {name=l520 lab=vss}
C {pfet.sym} 1000 1460 0 0 {name=N74 nfin=6 l=20n}
C {lab_pin.sym} 1020 1430 0 0 {name=l3000 lab=fine0_on}
C {lab_pin.sym} 1020 1490 0 0 {name=l3001 lab=fine0_on}
C {lab_pin.sym} 980 1460 0 0 {name=l3002 lab=ring1}
C {lab_pin.sym} 1020 1460 0 0 {name=l3003 lab=vdd}
C {pfet.sym} 1200 1460 0 0 {name=N75 nfin=13 l=20n}
C {lab_pin.sym} 1220 1430 0 0 {name=l3004 lab=fine1_on}
C {lab_pin.sym} 1220 1490 0 0 {name=l3005 lab=fine1_on}
C {lab_pin.sym} 1180 1460 0 0 {name=l3006 lab=ring1}
C {lab_pin.sym} 1220 1460 0 0 {name=l3007 lab=vdd}
C {pfet.sym} 1400 1460 0 0 {name=N76 nfin=26 l=20n}
C {lab_pin.sym} 1420 1430 0 0 {name=l3008 lab=fine2_on}
C {lab_pin.sym} 1420 1490 0 0 {name=l3009 lab=fine2_on}
C {lab_pin.sym} 1380 1460 0 0 {name=l3010 lab=ring1}
C {lab_pin.sym} 1420 1460 0 0 {name=l3011 lab=vdd}
C {pfet.sym} 1600 1460 0 0 {name=N77 nfin=52 l=20n}
C {lab_pin.sym} 1620 1430 0 0 {name=l3012 lab=fine3_on}
C {lab_pin.sym} 1620 1490 0 0 {name=l3013 lab=fine3_on}
C {lab_pin.sym} 1580 1460 0 0 {name=l3014 lab=ring1}
C {lab_pin.sym} 1620 1460 0 0 {name=l3015 lab=vdd}
C {pfet.sym} 1800 1460 0 0 {name=N78 nfin=104 l=20n}
C {lab_pin.sym} 1820 1430 0 0 {name=l3016 lab=fine4_on}
C {lab_pin.sym} 1820 1490 0 0 {name=l3017 lab=fine4_on}
C {lab_pin.sym} 1780 1460 0 0 {name=l3018 lab=ring1}
C {lab_pin.sym} 1820 1460 0 0 {name=l3019 lab=vdd}
C {pfet.sym} 2000 1460 0 0 {name=N79 nfin=208 l=20n}
C {lab_pin.sym} 2020 1430 0 0 {name=l3020 lab=fine5_on}
C {lab_pin.sym} 2020 1490 0 0 {name=l3021 lab=fine5_on}
C {lab_pin.sym} 1980 1460 0 0 {name=l3022 lab=ring1}
C {lab_pin.sym} 2020 1460 0 0 {name=l3023 lab=vdd}
C {pfet.sym} 2200 1460 0 0 {name=N80 nfin=416 l=20n}
C {lab_pin.sym} 2220 1430 0 0 {name=l3024 lab=fine6_on}
C {lab_pin.sym} 2220 1490 0 0 {name=l3025 lab=fine6_on}
C {lab_pin.sym} 2180 1460 0 0 {name=l3026 lab=ring1}
C {lab_pin.sym} 2220 1460 0 0 {name=l3027 lab=vdd}
C {wire_cap.sym} 180 1580 0 0 {name=Cw40 value=0.15f}
C {lab_pin.sym} 180 1550 0 0 {name=l3028 lab=ring1_band0}
C {lab_pin.sym} 180 1610 0 0 {name=l3029 lab=vss}
C {wire_cap.sym} 380 1580 0 0 {name=Cw41 value=0.15f}
C {lab_pin.sym} 380 1550 0 0 {name=l3030 lab=ring1_band1}
C {lab_pin.sym} 380 1610 0 0 {name=l3031 lab=vss}
C {wire_cap.sym} 580 1580 0 0 {name=Cw42 value=0.15f}
C {lab_pin.sym} 580 1550 0 0 {name=l3032 lab=ring1_band2}
C {lab_pin.sym} 580 1610 0 0 {name=l3033 lab=vss}
C {wire_cap.sym} 780 1580 0 0 {name=Cw43 value=0.15f}
C {lab_pin.sym} 780 1550 0 0 {name=l3034 lab=ring1_band3}
C {lab_pin.sym} 780 1610 0 0 {name=l3035 lab=vss}
C {wire_cap.sym} 980 1580 0 0 {name=Cw44 value=0.15f}
C {lab_pin.sym} 980 1550 0 0 {name=l3036 lab=ring1_band4}
C {lab_pin.sym} 980 1610 0 0 {name=l3037 lab=vss}
C {pfet.sym} 1000 1860 0 0 {name=N86 nfin=6 l=20n}
C {lab_pin.sym} 1020 1830 0 0 {name=l3038 lab=fine0_on}
C {lab_pin.sym} 1020 1890 0 0 {name=l3039 lab=fine0_on}
C {lab_pin.sym} 980 1860 0 0 {name=l3040 lab=ring2}
C {lab_pin.sym} 1020 1860 0 0 {name=l3041 lab=vdd}
C {pfet.sym} 1200 1860 0 0 {name=N87 nfin=13 l=20n}
C {lab_pin.sym} 1220 1830 0 0 {name=l3042 lab=fine1_on}
C {lab_pin.sym} 1220 1890 0 0 {name=l3043 lab=fine1_on}
C {lab_pin.sym} 1180 1860 0 0 {name=l3044 lab=ring2}
C {lab_pin.sym} 1220 1860 0 0 {name=l3045 lab=vdd}
C {pfet.sym} 1400 1860 0 0 {name=N88 nfin=26 l=20n}
C {lab_pin.sym} 1420 1830 0 0 {name=l3046 lab=fine2_on}
C {lab_pin.sym} 1420 1890 0 0 {name=l3047 lab=fine2_on}
C {lab_pin.sym} 1380 1860 0 0 {name=l3048 lab=ring2}
C {lab_pin.sym} 1420 1860 0 0 {name=l3049 lab=vdd}
C {pfet.sym} 1600 1860 0 0 {name=N89 nfin=52 l=20n}
C {lab_pin.sym} 1620 1830 0 0 {name=l3050 lab=fine3_on}
C {lab_pin.sym} 1620 1890 0 0 {name=l3051 lab=fine3_on}
C {lab_pin.sym} 1580 1860 0 0 {name=l3052 lab=ring2}
C {lab_pin.sym} 1620 1860 0 0 {name=l3053 lab=vdd}
C {pfet.sym} 1800 1860 0 0 {name=N90 nfin=104 l=20n}
C {lab_pin.sym} 1820 1830 0 0 {name=l3054 lab=fine4_on}
C {lab_pin.sym} 1820 1890 0 0 {name=l3055 lab=fine4_on}
C {lab_pin.sym} 1780 1860 0 0 {name=l3056 lab=ring2}
C {lab_pin.sym} 1820 1860 0 0 {name=l3057 lab=vdd}
C {pfet.sym} 2000 1860 0 0 {name=N91 nfin=208 l=20n}
C {lab_pin.sym} 2020 1830 0 0 {name=l3058 lab=fine5_on}
C {lab_pin.sym} 2020 1890 0 0 {name=l3059 lab=fine5_on}
C {lab_pin.sym} 1980 1860 0 0 {name=l3060 lab=ring2}
C {lab_pin.sym} 2020 1860 0 0 {name=l3061 lab=vdd}
C {pfet.sym} 2200 1860 0 0 {name=N92 nfin=416 l=20n}
C {lab_pin.sym} 2220 1830 0 0 {name=l3062 lab=fine6_on}
C {lab_pin.sym} 2220 1890 0 0 {name=l3063 lab=fine6_on}
C {lab_pin.sym} 2180 1860 0 0 {name=l3064 lab=ring2}
C {lab_pin.sym} 2220 1860 0 0 {name=l3065 lab=vdd}
C {wire_cap.sym} 180 1980 0 0 {name=Cw45 value=0.15f}
C {lab_pin.sym} 180 1950 0 0 {name=l3066 lab=ring2_band0}
C {lab_pin.sym} 180 2010 0 0 {name=l3067 lab=vss}
C {wire_cap.sym} 380 1980 0 0 {name=Cw46 value=0.15f}
C {lab_pin.sym} 380 1950 0 0 {name=l3068 lab=ring2_band1}
C {lab_pin.sym} 380 2010 0 0 {name=l3069 lab=vss}
C {wire_cap.sym} 580 1980 0 0 {name=Cw47 value=0.15f}
C {lab_pin.sym} 580 1950 0 0 {name=l3070 lab=ring2_band2}
C {lab_pin.sym} 580 2010 0 0 {name=l3071 lab=vss}
C {wire_cap.sym} 780 1980 0 0 {name=Cw48 value=0.15f}
C {lab_pin.sym} 780 1950 0 0 {name=l3072 lab=ring2_band3}
C {lab_pin.sym} 780 2010 0 0 {name=l3073 lab=vss}
C {wire_cap.sym} 980 1980 0 0 {name=Cw49 value=0.15f}
C {lab_pin.sym} 980 1950 0 0 {name=l3074 lab=ring2_band4}
C {lab_pin.sym} 980 2010 0 0 {name=l3075 lab=vss}
C {pfet.sym} 1000 2260 0 0 {name=N98 nfin=6 l=20n}
C {lab_pin.sym} 1020 2230 0 0 {name=l3076 lab=fine0_on}
C {lab_pin.sym} 1020 2290 0 0 {name=l3077 lab=fine0_on}
C {lab_pin.sym} 980 2260 0 0 {name=l3078 lab=ring3}
C {lab_pin.sym} 1020 2260 0 0 {name=l3079 lab=vdd}
C {pfet.sym} 1200 2260 0 0 {name=N99 nfin=13 l=20n}
C {lab_pin.sym} 1220 2230 0 0 {name=l3080 lab=fine1_on}
C {lab_pin.sym} 1220 2290 0 0 {name=l3081 lab=fine1_on}
C {lab_pin.sym} 1180 2260 0 0 {name=l3082 lab=ring3}
C {lab_pin.sym} 1220 2260 0 0 {name=l3083 lab=vdd}
C {pfet.sym} 1400 2260 0 0 {name=N100 nfin=26 l=20n}
C {lab_pin.sym} 1420 2230 0 0 {name=l3084 lab=fine2_on}
C {lab_pin.sym} 1420 2290 0 0 {name=l3085 lab=fine2_on}
C {lab_pin.sym} 1380 2260 0 0 {name=l3086 lab=ring3}
C {lab_pin.sym} 1420 2260 0 0 {name=l3087 lab=vdd}
C {pfet.sym} 1600 2260 0 0 {name=N101 nfin=52 l=20n}
C {lab_pin.sym} 1620 2230 0 0 {name=l3088 lab=fine3_on}
C {lab_pin.sym} 1620 2290 0 0 {name=l3089 lab=fine3_on}
C {lab_pin.sym} 1580 2260 0 0 {name=l3090 lab=ring3}
C {lab_pin.sym} 1620 2260 0 0 {name=l3091 lab=vdd}
C {pfet.sym} 1800 2260 0 0 {name=N102 nfin=104 l=20n}
C {lab_pin.sym} 1820 2230 0 0 {name=l3092 lab=fine4_on}
C {lab_pin.sym} 1820 2290 0 0 {name=l3093 lab=fine4_on}
C {lab_pin.sym} 1780 2260 0 0 {name=l3094 lab=ring3}
C {lab_pin.sym} 1820 2260 0 0 {name=l3095 lab=vdd}
C {pfet.sym} 2000 2260 0 0 {name=N103 nfin=208 l=20n}
C {lab_pin.sym} 2020 2230 0 0 {name=l3096 lab=fine5_on}
C {lab_pin.sym} 2020 2290 0 0 {name=l3097 lab=fine5_on}
C {lab_pin.sym} 1980 2260 0 0 {name=l3098 lab=ring3}
C {lab_pin.sym} 2020 2260 0 0 {name=l3099 lab=vdd}
C {pfet.sym} 2200 2260 0 0 {name=N104 nfin=416 l=20n}
C {lab_pin.sym} 2220 2230 0 0 {name=l3100 lab=fine6_on}
C {lab_pin.sym} 2220 2290 0 0 {name=l3101 lab=fine6_on}
C {lab_pin.sym} 2180 2260 0 0 {name=l3102 lab=ring3}
C {lab_pin.sym} 2220 2260 0 0 {name=l3103 lab=vdd}
C {wire_cap.sym} 180 2380 0 0 {name=Cw50 value=0.15f}
C {lab_pin.sym} 180 2350 0 0 {name=l3104 lab=ring3_band0}
C {lab_pin.sym} 180 2410 0 0 {name=l3105 lab=vss}
C {wire_cap.sym} 380 2380 0 0 {name=Cw51 value=0.15f}
C {lab_pin.sym} 380 2350 0 0 {name=l3106 lab=ring3_band1}
C {lab_pin.sym} 380 2410 0 0 {name=l3107 lab=vss}
C {wire_cap.sym} 580 2380 0 0 {name=Cw52 value=0.15f}
C {lab_pin.sym} 580 2350 0 0 {name=l3108 lab=ring3_band2}
C {lab_pin.sym} 580 2410 0 0 {name=l3109 lab=vss}
C {wire_cap.sym} 780 2380 0 0 {name=Cw53 value=0.15f}
C {lab_pin.sym} 780 2350 0 0 {name=l3110 lab=ring3_band3}
C {lab_pin.sym} 780 2410 0 0 {name=l3111 lab=vss}
C {wire_cap.sym} 980 2380 0 0 {name=Cw54 value=0.15f}
C {lab_pin.sym} 980 2350 0 0 {name=l3112 lab=ring3_band4}
C {lab_pin.sym} 980 2410 0 0 {name=l3113 lab=vss}
T {6.5 fins per code, so fine1 to fine6 have 13 times 2^(k-1) fins and the weights are binary by fin count. fine0 rounds down to 6 fins, a thirteenth of a code short} 1000 1320 0 0 0.2 0.2 {}
T {6.5 fins per code holds the overlap at ss and -40 C, where the higher threshold leaves the loads a channel over less of the swing. With 5.5 fins it fell to 13.7% there, and the band step at 5 GHz reached 95 codes} 1000 1350 0 0 0.2 0.2 {}
C {cap.sym} 340 1580 0 0 {name=Cpad1_1 value=0.15f}
C {lab_pin.sym} 340 1550 0 0 {name=l3500 lab=ring1_band1}
C {lab_pin.sym} 340 1610 0 0 {name=l3501 lab=vss}
C {cap.sym} 540 1580 0 0 {name=Cpad2_1 value=0.45f}
C {lab_pin.sym} 540 1550 0 0 {name=l3502 lab=ring1_band2}
C {lab_pin.sym} 540 1610 0 0 {name=l3503 lab=vss}
C {cap.sym} 740 1580 0 0 {name=Cpad3_1 value=1.05f}
C {lab_pin.sym} 740 1550 0 0 {name=l3504 lab=ring1_band3}
C {lab_pin.sym} 740 1610 0 0 {name=l3505 lab=vss}
C {cap.sym} 940 1580 0 0 {name=Cpad4_1 value=2.25f}
C {lab_pin.sym} 940 1550 0 0 {name=l3506 lab=ring1_band4}
C {lab_pin.sym} 940 1610 0 0 {name=l3507 lab=vss}
C {cap.sym} 340 1980 0 0 {name=Cpad1_2 value=0.15f}
C {lab_pin.sym} 340 1950 0 0 {name=l3508 lab=ring2_band1}
C {lab_pin.sym} 340 2010 0 0 {name=l3509 lab=vss}
C {cap.sym} 540 1980 0 0 {name=Cpad2_2 value=0.45f}
C {lab_pin.sym} 540 1950 0 0 {name=l3510 lab=ring2_band2}
C {lab_pin.sym} 540 2010 0 0 {name=l3511 lab=vss}
C {cap.sym} 740 1980 0 0 {name=Cpad3_2 value=1.05f}
C {lab_pin.sym} 740 1950 0 0 {name=l3512 lab=ring2_band3}
C {lab_pin.sym} 740 2010 0 0 {name=l3513 lab=vss}
C {cap.sym} 940 1980 0 0 {name=Cpad4_2 value=2.25f}
C {lab_pin.sym} 940 1950 0 0 {name=l3514 lab=ring2_band4}
C {lab_pin.sym} 940 2010 0 0 {name=l3515 lab=vss}
C {cap.sym} 340 2380 0 0 {name=Cpad1_3 value=0.15f}
C {lab_pin.sym} 340 2350 0 0 {name=l3516 lab=ring3_band1}
C {lab_pin.sym} 340 2410 0 0 {name=l3517 lab=vss}
C {cap.sym} 540 2380 0 0 {name=Cpad2_3 value=0.45f}
C {lab_pin.sym} 540 2350 0 0 {name=l3518 lab=ring3_band2}
C {lab_pin.sym} 540 2410 0 0 {name=l3519 lab=vss}
C {cap.sym} 740 2380 0 0 {name=Cpad3_3 value=1.05f}
C {lab_pin.sym} 740 2350 0 0 {name=l3520 lab=ring3_band3}
C {lab_pin.sym} 740 2410 0 0 {name=l3521 lab=vss}
C {cap.sym} 940 2380 0 0 {name=Cpad4_3 value=2.25f}
C {lab_pin.sym} 940 2350 0 0 {name=l3522 lab=ring3_band4}
C {lab_pin.sym} 940 2410 0 0 {name=l3523 lab=vss}
T {a pad of (2^k - 1) times 0.15 fF on the far plate of band k scales each plate's outside load with its bit, which one wire load per plate does not. It lifted the least overlap at ss_wire2, at band 15 to 16, from 23% to 27%} 0 2480 0 0 0.2 0.2 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=band0}
C {ipin.sym} -400 -640 0 0 {name=p2 lab=band1}
C {ipin.sym} -400 -680 0 0 {name=p3 lab=band2}
C {ipin.sym} -400 -720 0 0 {name=p4 lab=band3}
C {ipin.sym} -400 -760 0 0 {name=p5 lab=band4}
C {ipin.sym} -400 -800 0 0 {name=p6 lab=fine0}
C {ipin.sym} -400 -840 0 0 {name=p7 lab=fine1}
C {ipin.sym} -400 -880 0 0 {name=p8 lab=fine2}
C {ipin.sym} -400 -920 0 0 {name=p9 lab=fine3}
C {ipin.sym} -400 -960 0 0 {name=p10 lab=fine4}
C {ipin.sym} -400 -1000 0 0 {name=p11 lab=fine5}
C {ipin.sym} -400 -1040 0 0 {name=p12 lab=fine6}
C {ipin.sym} -400 -1080 0 0 {name=p13 lab=en}
C {opin.sym} -400 -1120 0 0 {name=p14 lab=clk}
C {opin.sym} -400 -1160 0 0 {name=p15 lab=div}
C {iopin.sym} -400 -1200 0 0 {name=p16 lab=vdd}
C {iopin.sym} -400 -1240 0 0 {name=p17 lab=vss}
