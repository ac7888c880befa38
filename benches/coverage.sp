* coverage: f0 and Q of the 32 diagonal codes (n1 = n4) of each range, and of every code at the foot
* The specification, section 'How each row is measured': coverage.r0_f0_lowest_hz, r0_f0_highest_hz,
* r1_f0_lowest_hz, r1_f0_highest_hz (over the diagonal), and r0_worst_miss_pct, r1_worst_miss_pct
* ("fully covered", over the simulated codes). Each range's 32 diagonal AC sweeps go to one raw file,
* code 0 first; the foot square, every code with n1 and n4 of 0 to 7 off the diagonal (56), to
* another, n1 outer and n4 inner. Above the foot the diagonal's steps are (n + 4)/(n + 3), 10% or less
* (the code law: I1 = (n1 + 3)/3 Iu1, I4 = (n4 + 3)/3 Iu4), so the diagonal alone keeps the miss there
* near 5%; at the foot its first step is 33% and the off-diagonal codes fill it. benches/coverage.py
* runs it as one ngspice process a range, with the run's models and cells in place of its includes.
* benches/coverage_post.py extracts f0 and Q, prints every code, and lists the codes where f0 does
* not rise with the code, and the codes that saturate (design review DR-7): the operating point of
* each diagonal code goes to coverage_op_r0.raw and coverage_op_r1.raw.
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
  foreach a 0 1 2 3 4 5 6 7
    foreach b 0 1 2 3 4 5 6 7
      if $a = $b
        echo "foot: diagonal code $a skipped (in the diagonal file)"
      else
        alterparam n1 = $a
        alterparam n4 = $b
        alterparam rng = $r
        reset
        ac dec 120 20 5e6
        if $r = 0
          write coverage_foot_r0.raw v(outp) v(outn)
        else
          write coverage_foot_r1.raw v(outp) v(outn)
        end
      end
    end
  end
end
.endc
.end
