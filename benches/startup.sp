Bias start-up from a fast ramp, a slow ramp and the zero-current state

* ---- Case a: 100 ns supply ramp ----------------------------------------
Vsupply_a vdd_a 0 PWL(0 0 100n {vdd})
Xbias_a   ibota1_a ibota2_a vdd_a 0 bias
Vsense_a  load1_a ibota1_a 0
XMload1_a load1_a  load1_a  vdd_a vdd_a sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMload2_a ibota2_a ibota2_a vdd_a vdd_a sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ---- Case b: 1 ms supply ramp ------------------------------------------
Vsupply_b vdd_b 0 PWL(0 0 1m {vdd})
Xbias_b   ibota1_b ibota2_b vdd_b 0 bias
Vsense_b  load1_b ibota1_b 0
XMload1_b load1_b  load1_b  vdd_b vdd_b sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMload2_b ibota2_b ibota2_b vdd_b vdd_b sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ---- Case c: full supply, core held at zero current ---------------------
Vsupply_c vdd_c 0 {vdd}
Xbias_c   ibota1_c ibota2_c vdd_c 0 bias
Vsense_c  load1_c ibota1_c 0
XMload1_c load1_c  load1_c  vdd_c vdd_c sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMload2_c ibota2_c ibota2_c vdd_c vdd_c sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* The operating point holds the core at zero current (PMOS gates at the
* rail, NMOS gates and the start-up node at ground). Without uic the
* devices' inner nodes start consistent with it, and the transient
* releases the nodes at time zero.
.ic v(xbias_c.vp)={vdd} v(xbias_c.vn)=0 v(xbias_c.rs)=0 v(xbias_c.st)=0
+ v(load1_c)={vdd} v(ibota2_c)={vdd}

.options method=gear reltol=1e-4
.save v(vdd_a) v(vdd_b) v(vdd_c) i(vsense_a) i(vsense_b) i(vsense_c) i(vsupply_a)

.control
tran 1n 1.003m 0 0.5u

* ---- Record ------------------------------------------------------------
let vdd_a = v(vdd_a)
let i_a   = i(vsense_a)
let vdd_b = v(vdd_b)
let i_b   = i(vsense_b)
let vdd_c = v(vdd_c)
let i_c   = i(vsense_c)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata startup.dat vdd_a i_a vdd_b i_b vdd_c i_c

* ---- Final currents ----------------------------------------------------
meas tran final_a find i(vsense_a) at=1.002m
meas tran final_b find i(vsense_b) at=1.002m
meas tran final_c find i(vsense_c) at=1.002m
meas tran supply_current avg i(vsupply_a) from=1m to=1.002m
meas tran supply_voltage find v(vdd_a) at=1.002m
let ibota1_ua = final_a * 1e6
let ibota1_slow_ua = final_b * 1e6
let ibota1_held_ua = final_c * 1e6
let power_mw = -supply_current * supply_voltage * 1e3
echo "ibota1_ua = $&ibota1_ua"
echo "ibota1_slow_ua = $&ibota1_slow_ua"
echo "ibota1_held_ua = $&ibota1_held_ua"
echo "power_mw = $&power_mw"
.endc
.end
