Reference current and inner node voltages at vcm -100 mV and +100 mV

* Runs on the schematic only, since it probes inner nets and a device current
.csparam supply={vdd}
.csparam centre={vcm}

vdd vdd 0 pwl(0 0 2u {vdd})
vss vss 0 0
vinn inn 0 {vcm}
vinp inp 0 pwl(0 {vcm-0.1} 20u {vcm-0.1} 21u {vcm+0.1})
xdut inp inn out vdd vss comparator
cload out 0 100f

.control
set num_threads=1
save all @m.xdut.xmrn1_1.msky130_fd_pr__nfet_01v8[id]
tran 20n 40u 0 20n uic

* settled states, 18 us and 38 us
meas tran ref_low_a find @m.xdut.xmrn1_1.msky130_fd_pr__nfet_01v8[id] at=18u
meas tran ref_high_a find @m.xdut.xmrn1_1.msky130_fd_pr__nfet_01v8[id] at=38u
meas tran out_low_v find v(out) at=18u
meas tran out_high_v find v(out) at=38u
meas tran dp_low_v find v(xdut.dp) at=18u
meas tran dn_low_v find v(xdut.dn) at=18u
meas tran dp_high_v find v(xdut.dp) at=38u
meas tran dn_high_v find v(xdut.dn) at=38u
meas tran tail_low_v find v(xdut.tail) at=18u
meas tran tail_high_v find v(xdut.tail) at=38u
meas tran o1_low_v find v(xdut.o1) at=18u
meas tran o1_high_v find v(xdut.o1) at=38u
if out_low_v > 0.1*supply or out_high_v < 0.9*supply
  echo "Error: out is not low at vcm - 100 mV and high at vcm + 100 mV"
end
let ref_current_na = 1e9*(ref_low_a + ref_high_a)/2
let ref_drift_pct = 100*(ref_high_a - ref_low_a)/ref_low_a
print ref_current_na ref_drift_pct dp_low_v dn_low_v dp_high_v dn_high_v tail_low_v tail_high_v o1_low_v o1_high_v
.endc
.end
