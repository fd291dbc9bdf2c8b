RC threshold sweep
V1 in 0 PULSE(0 1 10p 1p 1p 1n 2n)
R1 in out 1k
C1 out 0 100f
.tran 0.1p 1n 0 0.1p
.control
foreach level {{levels}}
  run
  meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=$level rise=1
  echo "d = $&delay"
  destroy all
end
quit
.endc
.end
