* open clock pin B hung on the driver by a 10 fF same-net coupling capacitor

* DRIVER
vdrv drv 0 pwl(0 0 100p 0 150p 1.8)

* RESISTIVE PART TO SINK A
r1 drv n1 100
c1 n1 0 10f
r2 n1 sinka 200
ca sinka 0 20f

* PART OF SINK B, NO RESISTOR TO THE DRIVER
ccouple drv sinkb 10f
cb sinkb 0 5f

.tran 0.1p 1n uic

.control
foreach ramp 50 1
  let ramp_end = 100e-12 + $ramp * 1e-12
  alter @vdrv[pwl] = [ 0 0 100e-12 0 $&ramp_end 1.8 ]
  * uic because sinkb has no DC path, so no operating point exists
  tran 0.1p 1n uic
  meas tran drv_half when v(drv)=0.9 rise=1
  meas tran a_half when v(sinka)=0.9 rise=1
  meas tran b_half when v(sinkb)=0.9 rise=1
  meas tran b_at_ramp_end find v(sinkb) at=$&ramp_end
  meas tran b_final find v(sinkb) at=1n
  let delay_a = (a_half - drv_half) * 1e12
  let delay_b = (b_half - drv_half) * 1e12
  let jump = b_at_ramp_end / 1.8
  let final_ratio = b_final / 1.8
  echo "ramp_ps = $ramp delay_a_ps = $&delay_a delay_b_ps = $&delay_b b_jump_over_vdd = $&jump b_final_over_vdd = $&final_ratio"
end
quit
.endc
.end
