* clkbuf_8 leakage against gmin: supply current of each state after 100 us
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../build/extracted/sky130_fd_sc_hd__clkbuf_8.spice
.option scale=1e-6 method=gear
.temp 25

vvpwr VPWR 0 1.8
vvpb VPB 0 1.8
vvgnd VGND 0 0
vvnb VNB 0 0
va A 0 0
xdut A VGND VNB VPB VPWR X sky130_fd_sc_hd__clkbuf_8
cload X 0 1e-15

.control
foreach level 0 1.8
  foreach conductance 1e-12 1e-15 1e-16 1e-17 1e-18
    alter va = $level
    option gmin = $conductance
    tran 0.1n 100u 0 1u
    meas tran ivdd avg i(vvpwr) from=90u to=100u
    meas tran ivpb avg i(vvpb) from=90u to=100u
    let supply_pa = -(ivdd + ivpb) * 1e12
    echo "A = $level V, gmin = $conductance S: supply current $&supply_pa pA"
    destroy all
  end
end
quit
.endc
.end
