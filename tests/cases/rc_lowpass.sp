* Espira reader test input: RC low-pass. The tests run "ngspice -b rc_lowpass.sp" in a temporary folder
*
* (the project commits no raw files). It writes
*   rc_lowpass_binary.raw  binary raw file: AC plot (complex), then transient plot (real)
*   rc_lowpass_ascii.raw   the same two plots in the ASCII raw format
* R1 = 1 kOhm and C1 = 159.155 nF put the pole at 1/(2 pi R1 C1) = 1.000 kHz.
* The reader tests compare the values read back with the closed-form RC response.
V1 in 0 DC 0 AC 1 SIN(0 1 1k)
R1 in out 1k
C1 out 0 159.155n
.control
ac dec 10 100 10k
tran 20u 1m 0 20u
unset appendwrite
set filetype=binary
setplot ac1
write rc_lowpass_binary.raw v(in) v(out)
set appendwrite
setplot tran1
write rc_lowpass_binary.raw v(in) v(out)
unset appendwrite
set filetype=ascii
setplot ac1
write rc_lowpass_ascii.raw v(in) v(out)
set appendwrite
setplot tran1
write rc_lowpass_ascii.raw v(in) v(out)
.endc
.end
