Bias start-up from a slow supply ramp

.param vdd=1.2

* supply ramp
VDD vdd 0 pwl 0 0 1m {vdd}

XBIAS vdd 0 ib1 ib2 vcmo vcmi bias

* OTA bias pin loads
Vib1 load1 ib1 0
XL1 load1 load1 vdd vdd sg13_lv_pmos w=10u l=1u ng=1
XL2 ib2 ib2 vdd vdd sg13_lv_pmos w=10u l=1u ng=1

* wire and gate loads
Cw_ib1 ib1 0 2f
Cw_ib2 ib2 0 2f
Cw_vcmo vcmo 0 5f
Cw_vcmi vcmi 0 5f

.control
save v(vdd) i(vib1) vcmo vcmi
tran 1u 1.11m

* keep the start-up for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata bias_startup.txt v(vdd) i(vib1) v(vcmo) v(vcmi)

* read 100 us after the ramp
let iref = i(vib1)*1e6
let iref_ua = -1
let vcmo_v = -1
let vcmi_v = -1
meas tran iref_ua find iref at=1.1m
meas tran vcmo_v find v(vcmo) at=1.1m
meas tran vcmi_v find v(vcmi) at=1.1m

* flag a measure that kept its preset
if iref_ua < 0
  echo "iref_ua = failed"
end
if vcmo_v < 0
  echo "vcmo_v = failed"
end
if vcmi_v < 0
  echo "vcmi_v = failed"
end
.endc

.end
