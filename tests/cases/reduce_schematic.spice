* a small mirror, as xschem writes it: two separate legs and one leg of m=3
.subckt mirror vdd vss ref outa outb
XMD ref ref vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=3
XMA[1] outa ref vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=1
XMA[0] outa ref vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=1
XMB outb ref vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=1
Cref ref vss 1f
.ends
