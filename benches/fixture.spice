* Espira bench fixture, common to every bench (the specification, section 'The test fixture, common
* to every bench'). The including deck supplies the corner's models and .param vdd. Parameters:
* n1, n4 (codes 0 to 31), rng (0: 1 to 8 kHz, 1: 8 to 64 kHz), vin_pp (differential peak-to-peak
* of the transient sine, V) and fin (its frequency, Hz).
.param n1=0 n4=0 rng=0 vin_pp=0 fin=1k

* Supply: only the channel draws from Vdd.
Vdd vdd 0 {vdd}

* Reference: 100 nA PTAT into ibias at the circuit temperature, not from Vdd. Vref_meter reads it.
Bref 0 ibias_src I = 100n*(temper+273.15)/300.15
Vref_meter ibias_src ibias 0
* The circuit temperature as a voltage, so that a bench can print it back from the simulator.
Btemp tsense 0 V = temper

* Input: ideal sources through 1 kohm, common mode 0.6 V; AC is 1 V differential; the transient
* sine is vin_pp differential, half on each side in antiphase.
Vcmi cmi 0 0.6
Vip sp cmi dc 0 ac 0.5 sin(0 {vin_pp/4} {fin})
Vin sn cmi dc 0 ac -0.5 sin(0 {-vin_pp/4} {fin})
Rsp sp inp 1k
Rsn sn inn 1k

* Load: a copy of the channel's input capacitance on each output: the same 11 cap_cmim units as C1
* in c4_half, each its own instance.
XCLp1 outp 0 cap_cmim w=28.5u l=28.5u
XCLp2 outp 0 cap_cmim w=28.5u l=28.5u
XCLp3 outp 0 cap_cmim w=28.5u l=28.5u
XCLp4 outp 0 cap_cmim w=28.5u l=28.5u
XCLp5 outp 0 cap_cmim w=28.5u l=28.5u
XCLp6 outp 0 cap_cmim w=28.5u l=28.5u
XCLp7 outp 0 cap_cmim w=28.5u l=28.5u
XCLp8 outp 0 cap_cmim w=28.5u l=28.5u
XCLp9 outp 0 cap_cmim w=28.5u l=28.5u
XCLp10 outp 0 cap_cmim w=28.5u l=28.5u
XCLp11 outp 0 cap_cmim w=28.5u l=28.5u
XCLn1 outn 0 cap_cmim w=28.5u l=28.5u
XCLn2 outn 0 cap_cmim w=28.5u l=28.5u
XCLn3 outn 0 cap_cmim w=28.5u l=28.5u
XCLn4 outn 0 cap_cmim w=28.5u l=28.5u
XCLn5 outn 0 cap_cmim w=28.5u l=28.5u
XCLn6 outn 0 cap_cmim w=28.5u l=28.5u
XCLn7 outn 0 cap_cmim w=28.5u l=28.5u
XCLn8 outn 0 cap_cmim w=28.5u l=28.5u
XCLn9 outn 0 cap_cmim w=28.5u l=28.5u
XCLn10 outn 0 cap_cmim w=28.5u l=28.5u
XCLn11 outn 0 cap_cmim w=28.5u l=28.5u

* Codes: each pin at vdd (1) or 0, from n1, n4 and rng.
Vi1b0 i1b0 0 {vdd*(n1 - 2*floor(n1/2))}
Vi1b1 i1b1 0 {vdd*(floor(n1/2) - 2*floor(n1/4))}
Vi1b2 i1b2 0 {vdd*(floor(n1/4) - 2*floor(n1/8))}
Vi1b3 i1b3 0 {vdd*(floor(n1/8) - 2*floor(n1/16))}
Vi1b4 i1b4 0 {vdd*(floor(n1/16) - 2*floor(n1/32))}
Vi4b0 i4b0 0 {vdd*(n4 - 2*floor(n4/2))}
Vi4b1 i4b1 0 {vdd*(floor(n4/2) - 2*floor(n4/4))}
Vi4b2 i4b2 0 {vdd*(floor(n4/4) - 2*floor(n4/8))}
Vi4b3 i4b3 0 {vdd*(floor(n4/8) - 2*floor(n4/16))}
Vi4b4 i4b4 0 {vdd*(floor(n4/16) - 2*floor(n4/32))}
Vrng rng 0 {vdd*rng}

* Power-down: held at 0 (the channel on) in every bench but powerdown, through 1 kohm.
Vpd pd_src 0 0
Rpd pd_src pd 1k

Xdut vdd 0 inp inn outp outn ibias i1b0 i1b1 i1b2 i1b3 i1b4 i4b0 i4b1 i4b2 i4b3 i4b4 rng pd espira_channel
