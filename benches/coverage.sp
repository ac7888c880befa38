* coverage: f0 and Q of the 32 diagonal codes (n1 = n4) of each range
* The specification, section 'How each row is measured': coverage.r0_f0_lowest_hz, r0_f0_highest_hz,
* r1_f0_lowest_hz, r1_f0_highest_hz. Each range's 32 AC sweeps go to one raw file, code 0 first;
* benches/coverage_post.py extracts f0 and Q, prints every code, and lists the codes where f0 does
* not rise with the code, and the codes that saturate (design review DR-7): the operating point of
* each code goes to coverage_op_r0.raw and coverage_op_r1.raw.
.include $ROOT/spice/espira_channel.spice
.include $ROOT/benches/fixture.spice
.control
set filetype=binary
set appendwrite
foreach r 0 1
  foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    alterparam n1 = $n
    alterparam n4 = $n
    alterparam rng = $r
    reset
    op
    let tail_vsd = v(vdd) - v(xdut.vs)
    let cm_err = (v(xdut.voutp) + v(xdut.voutn))/2 - v(xdut.vcm)
    if $r = 0
      write coverage_op_r0.raw tail_vsd cm_err
    else
      write coverage_op_r1.raw tail_vsd cm_err
    end
    ac dec 120 20 5e6
    if $r = 0
      write coverage_r0.raw v(outp) v(outn)
    else
      write coverage_r1.raw v(outp) v(outn)
    end
  end
end
.endc
.end
