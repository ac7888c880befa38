* mirror, extracted: the diode in three fingers (one with drain and source the other way round),
* the two legs of outa, the leg of outb, two dummies and two wiring capacitors
.subckt mirror vdd vss ref outa outb
X0 ref ref vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.4p ps=2.4u w=2u l=10u pre_layout=0
X1 vdd ref ref vdd sg13_lv_pmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=10u pre_layout=0
X2 ref ref vdd vdd sg13_lv_pmos ad=0.4p pd=2.4u as=0.68p ps=4.68u w=2u l=10u pre_layout=0
X3 outa ref vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=10u pre_layout=0
X4 outa ref vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=10u pre_layout=0
X5 outb ref vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=10u pre_layout=0
X6 vdd vdd vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=10u pre_layout=0
X7 vdd vdd vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=10u pre_layout=0
C0 ref vss 2.5f
C1 outa outb 0.3f
.ends
