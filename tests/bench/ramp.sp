* tree net on a 300 ps driver ramp, rise
.include tree.sp
.option noinit

xnet drv ff1 ff2 ff3 ff4 ff5 ff6 ff7 ff8 ff9 ff10 ff11 ff12 ff13 ff14 ff15 ff16 ff17 ff18 ff19 ff20 ff21 ff22 ff23 ff24 ff25 ff26 ff27 ff28 ff29 ff30 ff31 ff32 ff33 ff34 ff35 ff36 ff37 ff38 ff39 ff40 ff41 ff42 ff43 ff44 ff45 ff46 ff47 ff48 ff49 ff50 clk
vdrv drv 0 pwl(0 0 300p 1.8)
cload1 ff1 0 2f
cload2 ff2 0 2f
cload3 ff3 0 2f
cload4 ff4 0 2f
cload5 ff5 0 2f
cload6 ff6 0 2f
cload7 ff7 0 2f
cload8 ff8 0 2f
cload9 ff9 0 2f
cload10 ff10 0 2f
cload11 ff11 0 2f
cload12 ff12 0 2f
cload13 ff13 0 2f
cload14 ff14 0 2f
cload15 ff15 0 2f
cload16 ff16 0 2f
cload17 ff17 0 2f
cload18 ff18 0 2f
cload19 ff19 0 2f
cload20 ff20 0 2f
cload21 ff21 0 2f
cload22 ff22 0 2f
cload23 ff23 0 2f
cload24 ff24 0 2f
cload25 ff25 0 2f
cload26 ff26 0 2f
cload27 ff27 0 2f
cload28 ff28 0 2f
cload29 ff29 0 2f
cload30 ff30 0 2f
cload31 ff31 0 2f
cload32 ff32 0 2f
cload33 ff33 0 2f
cload34 ff34 0 2f
cload35 ff35 0 2f
cload36 ff36 0 2f
cload37 ff37 0 2f
cload38 ff38 0 2f
cload39 ff39 0 2f
cload40 ff40 0 2f
cload41 ff41 0 2f
cload42 ff42 0 2f
cload43 ff43 0 2f
cload44 ff44 0 2f
cload45 ff45 0 2f
cload46 ff46 0 2f
cload47 ff47 0 2f
cload48 ff48 0 2f
cload49 ff49 0 2f
cload50 ff50 0 2f

.control
set num_threads=1
save drv ff1 ff2 ff3 ff4 ff5 ff6 ff7 ff8 ff9 ff10 ff11 ff12 ff13 ff14 ff15 ff16 ff17 ff18 ff19 ff20 ff21 ff22 ff23 ff24 ff25 ff26 ff27 ff28 ff29 ff30 ff31 ff32 ff33 ff34 ff35 ff36 ff37 ff38 ff39 ff40 ff41 ff42 ff43 ff44 ff45 ff46 ff47 ff48 ff49 ff50
tran 1p 2n
rusage trantime tranpoints
meas tran delay_ff1 trig v(drv) val=0.9 rise=1 targ v(ff1) val=0.9 rise=1
meas tran delay_ff2 trig v(drv) val=0.9 rise=1 targ v(ff2) val=0.9 rise=1
meas tran delay_ff3 trig v(drv) val=0.9 rise=1 targ v(ff3) val=0.9 rise=1
meas tran delay_ff4 trig v(drv) val=0.9 rise=1 targ v(ff4) val=0.9 rise=1
meas tran delay_ff5 trig v(drv) val=0.9 rise=1 targ v(ff5) val=0.9 rise=1
meas tran delay_ff6 trig v(drv) val=0.9 rise=1 targ v(ff6) val=0.9 rise=1
meas tran delay_ff7 trig v(drv) val=0.9 rise=1 targ v(ff7) val=0.9 rise=1
meas tran delay_ff8 trig v(drv) val=0.9 rise=1 targ v(ff8) val=0.9 rise=1
meas tran delay_ff9 trig v(drv) val=0.9 rise=1 targ v(ff9) val=0.9 rise=1
meas tran delay_ff10 trig v(drv) val=0.9 rise=1 targ v(ff10) val=0.9 rise=1
meas tran delay_ff11 trig v(drv) val=0.9 rise=1 targ v(ff11) val=0.9 rise=1
meas tran delay_ff12 trig v(drv) val=0.9 rise=1 targ v(ff12) val=0.9 rise=1
meas tran delay_ff13 trig v(drv) val=0.9 rise=1 targ v(ff13) val=0.9 rise=1
meas tran delay_ff14 trig v(drv) val=0.9 rise=1 targ v(ff14) val=0.9 rise=1
meas tran delay_ff15 trig v(drv) val=0.9 rise=1 targ v(ff15) val=0.9 rise=1
meas tran delay_ff16 trig v(drv) val=0.9 rise=1 targ v(ff16) val=0.9 rise=1
meas tran delay_ff17 trig v(drv) val=0.9 rise=1 targ v(ff17) val=0.9 rise=1
meas tran delay_ff18 trig v(drv) val=0.9 rise=1 targ v(ff18) val=0.9 rise=1
meas tran delay_ff19 trig v(drv) val=0.9 rise=1 targ v(ff19) val=0.9 rise=1
meas tran delay_ff20 trig v(drv) val=0.9 rise=1 targ v(ff20) val=0.9 rise=1
meas tran delay_ff21 trig v(drv) val=0.9 rise=1 targ v(ff21) val=0.9 rise=1
meas tran delay_ff22 trig v(drv) val=0.9 rise=1 targ v(ff22) val=0.9 rise=1
meas tran delay_ff23 trig v(drv) val=0.9 rise=1 targ v(ff23) val=0.9 rise=1
meas tran delay_ff24 trig v(drv) val=0.9 rise=1 targ v(ff24) val=0.9 rise=1
meas tran delay_ff25 trig v(drv) val=0.9 rise=1 targ v(ff25) val=0.9 rise=1
meas tran delay_ff26 trig v(drv) val=0.9 rise=1 targ v(ff26) val=0.9 rise=1
meas tran delay_ff27 trig v(drv) val=0.9 rise=1 targ v(ff27) val=0.9 rise=1
meas tran delay_ff28 trig v(drv) val=0.9 rise=1 targ v(ff28) val=0.9 rise=1
meas tran delay_ff29 trig v(drv) val=0.9 rise=1 targ v(ff29) val=0.9 rise=1
meas tran delay_ff30 trig v(drv) val=0.9 rise=1 targ v(ff30) val=0.9 rise=1
meas tran delay_ff31 trig v(drv) val=0.9 rise=1 targ v(ff31) val=0.9 rise=1
meas tran delay_ff32 trig v(drv) val=0.9 rise=1 targ v(ff32) val=0.9 rise=1
meas tran delay_ff33 trig v(drv) val=0.9 rise=1 targ v(ff33) val=0.9 rise=1
meas tran delay_ff34 trig v(drv) val=0.9 rise=1 targ v(ff34) val=0.9 rise=1
meas tran delay_ff35 trig v(drv) val=0.9 rise=1 targ v(ff35) val=0.9 rise=1
meas tran delay_ff36 trig v(drv) val=0.9 rise=1 targ v(ff36) val=0.9 rise=1
meas tran delay_ff37 trig v(drv) val=0.9 rise=1 targ v(ff37) val=0.9 rise=1
meas tran delay_ff38 trig v(drv) val=0.9 rise=1 targ v(ff38) val=0.9 rise=1
meas tran delay_ff39 trig v(drv) val=0.9 rise=1 targ v(ff39) val=0.9 rise=1
meas tran delay_ff40 trig v(drv) val=0.9 rise=1 targ v(ff40) val=0.9 rise=1
meas tran delay_ff41 trig v(drv) val=0.9 rise=1 targ v(ff41) val=0.9 rise=1
meas tran delay_ff42 trig v(drv) val=0.9 rise=1 targ v(ff42) val=0.9 rise=1
meas tran delay_ff43 trig v(drv) val=0.9 rise=1 targ v(ff43) val=0.9 rise=1
meas tran delay_ff44 trig v(drv) val=0.9 rise=1 targ v(ff44) val=0.9 rise=1
meas tran delay_ff45 trig v(drv) val=0.9 rise=1 targ v(ff45) val=0.9 rise=1
meas tran delay_ff46 trig v(drv) val=0.9 rise=1 targ v(ff46) val=0.9 rise=1
meas tran delay_ff47 trig v(drv) val=0.9 rise=1 targ v(ff47) val=0.9 rise=1
meas tran delay_ff48 trig v(drv) val=0.9 rise=1 targ v(ff48) val=0.9 rise=1
meas tran delay_ff49 trig v(drv) val=0.9 rise=1 targ v(ff49) val=0.9 rise=1
meas tran delay_ff50 trig v(drv) val=0.9 rise=1 targ v(ff50) val=0.9 rise=1
echo "ff1 delay $&delay_ff1"
echo "ff2 delay $&delay_ff2"
echo "ff3 delay $&delay_ff3"
echo "ff4 delay $&delay_ff4"
echo "ff5 delay $&delay_ff5"
echo "ff6 delay $&delay_ff6"
echo "ff7 delay $&delay_ff7"
echo "ff8 delay $&delay_ff8"
echo "ff9 delay $&delay_ff9"
echo "ff10 delay $&delay_ff10"
echo "ff11 delay $&delay_ff11"
echo "ff12 delay $&delay_ff12"
echo "ff13 delay $&delay_ff13"
echo "ff14 delay $&delay_ff14"
echo "ff15 delay $&delay_ff15"
echo "ff16 delay $&delay_ff16"
echo "ff17 delay $&delay_ff17"
echo "ff18 delay $&delay_ff18"
echo "ff19 delay $&delay_ff19"
echo "ff20 delay $&delay_ff20"
echo "ff21 delay $&delay_ff21"
echo "ff22 delay $&delay_ff22"
echo "ff23 delay $&delay_ff23"
echo "ff24 delay $&delay_ff24"
echo "ff25 delay $&delay_ff25"
echo "ff26 delay $&delay_ff26"
echo "ff27 delay $&delay_ff27"
echo "ff28 delay $&delay_ff28"
echo "ff29 delay $&delay_ff29"
echo "ff30 delay $&delay_ff30"
echo "ff31 delay $&delay_ff31"
echo "ff32 delay $&delay_ff32"
echo "ff33 delay $&delay_ff33"
echo "ff34 delay $&delay_ff34"
echo "ff35 delay $&delay_ff35"
echo "ff36 delay $&delay_ff36"
echo "ff37 delay $&delay_ff37"
echo "ff38 delay $&delay_ff38"
echo "ff39 delay $&delay_ff39"
echo "ff40 delay $&delay_ff40"
echo "ff41 delay $&delay_ff41"
echo "ff42 delay $&delay_ff42"
echo "ff43 delay $&delay_ff43"
echo "ff44 delay $&delay_ff44"
echo "ff45 delay $&delay_ff45"
echo "ff46 delay $&delay_ff46"
echo "ff47 delay $&delay_ff47"
echo "ff48 delay $&delay_ff48"
echo "ff49 delay $&delay_ff49"
echo "ff50 delay $&delay_ff50"
quit
.endc
.end
