* ----------------------------------------------------------------------------
* stimulus.spice  supplies, CLK, D and the Q load of a pulse test
* ----------------------------------------------------------------------------
* Included after setup.spice, which gives slew, width and load (ns, pF).
.param vdd = 1.8

* edge times at 50% (ns)
.param ramp = {slew / 0.6} data_ramp = {0.05 / 0.6}
.param store_rise = 1 store_fall = 5 data_rise = 10
.param test_rise = 20 test_fall = {test_rise + width}

* supplies
vsup_vpwr VPWR 0 {vdd}
vsup_vpb  VPB  0 {vdd}
vsup_vgnd VGND 0 0
vsup_vnb  VNB  0 0

* CLK stores 0, then gives one high pulse of the given width
vpin_clk CLK 0 PWL(
+ 0                                 0
+ {(store_rise - ramp / 2) * 1e-9}  0
+ {(store_rise + ramp / 2) * 1e-9}  {vdd}
+ {(store_fall - ramp / 2) * 1e-9}  {vdd}
+ {(store_fall + ramp / 2) * 1e-9}  0
+ {(test_rise - ramp / 2) * 1e-9}   0
+ {(test_rise + ramp / 2) * 1e-9}   {vdd}
+ {(test_fall - ramp / 2) * 1e-9}   {vdd}
+ {(test_fall + ramp / 2) * 1e-9}   0 )

* D rises 10 ns ahead of the pulse
vpin_d D 0 PWL(
+ 0                                     0
+ {(data_rise - data_ramp / 2) * 1e-9}  0
+ {(data_rise + data_ramp / 2) * 1e-9}  {vdd} )

* Q load
cload_q Q 0 {load * 1e-12}
