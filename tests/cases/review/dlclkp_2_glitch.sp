* dlclkp_2 GATE fall against CLK rise at tt, peak and final GCLK per offset
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../build/extracted/sky130_fd_sc_hd__dlclkp_2.spice
.option scale=1e-6
.temp 25

* SUPPLIES
vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0

* STIMULUS
* CLK rises at 1.5 ns, GATE falls offset before it, both 50 ps ramps
vclk clk 0 pwl(0 0 1.5n 0 1.55n 1.8 4n 1.8 4.05n 0)
vgate gate 0 pwl(0 1.8 1.4n 1.8 1.45n 0)

x1 clk gate vgnd vnb vpb vpwr gclk sky130_fd_sc_hd__dlclkp_2
cload gclk 0 5f

.tran 1p 3.5n

.control
foreach offset 0 100 140 140.4 140.45 141 142 144 146 148 150 151 152 155 160 200 300
  let fall_start = 1.5e-9 - $offset * 1e-12
  let fall_end = fall_start + 50e-12
  alter @vgate[pwl] = [ 0 1.8 $&fall_start 1.8 $&fall_end 0 ]
  tran 1p 3.5n
  meas tran peak max v(gclk) from=1.2n to=3.5n
  meas tran final find v(gclk) at=3.5n
  let ratio = peak / 1.8
  echo "offset_ps = $offset gclk_peak = $&peak peak_over_vdd = $&ratio gclk_final = $&final"
  * meas is guarded because a missed crossing prints an Error line
  if peak > 0.9
    meas tran gclk_rise when v(gclk)=0.9 rise=1
    let clk_to_gclk = (gclk_rise - 1.525e-9) * 1e12
    echo "offset_ps = $offset clk_to_gclk_ps = $&clk_to_gclk"
    if final < 0.9
      meas tran gclk_fall when v(gclk)=0.9 fall=1
      let width = (gclk_fall - gclk_rise) * 1e12
      echo "offset_ps = $offset glitch_width_ps = $&width"
    end
  end
end
quit
.endc
.end
