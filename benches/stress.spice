* ============================================================================
* stress.spice  Voltage meters for the device stress figures
* ============================================================================
* switch_v is the largest voltage between two terminals of any stage switch,
* gate booster, boost node reset or start-up bypass. plate_high and plate_low
* are the extremes of the four bottom plates, which the drivers and
* equalising gates see against VSS and VDD.

* ----------------------------------------------------------------------------
* Stage 1, VPUMP to V1
* ----------------------------------------------------------------------------

Btop1    top1_v   0  V = max(abs(v(xdut.xs1.ta)-v(xdut.xs1.tb)),
+                        max(max(abs(v(xdut.xs1.ta)-v(xdut.vpump)), abs(v(xdut.xs1.tb)-v(xdut.vpump))),
+                            max(abs(v(xdut.xs1.ta)-v(xdut.v1)),    abs(v(xdut.xs1.tb)-v(xdut.v1)))))
Bgate1   gate1_v  0  V = max(max(abs(v(xdut.xs1.nga)-v(xdut.xs1.ta)),    abs(v(xdut.xs1.ngb)-v(xdut.xs1.tb))),
+                        max(max(abs(v(xdut.xs1.nga)-v(xdut.vpump)), abs(v(xdut.xs1.ngb)-v(xdut.vpump))),
+                            abs(v(xdut.xs1.nga)-v(xdut.xs1.ngb))))

Breset1  reset1_v 0  V = max(abs(v(xdut.xs1.rg)-v(xdut.vpump)),
+                        max(abs(v(xdut.xs1.rg)-v(xdut.xs1.nga)), abs(v(xdut.xs1.rg)-v(xdut.xs1.ngb))))

* ----------------------------------------------------------------------------
* Stage 2, V1 to VOUT
* ----------------------------------------------------------------------------

Btop2    top2_v   0  V = max(abs(v(xdut.xs2.ta)-v(xdut.xs2.tb)),
+                        max(max(abs(v(xdut.xs2.ta)-v(xdut.v1)), abs(v(xdut.xs2.tb)-v(xdut.v1))),
+                            max(abs(v(xdut.xs2.ta)-v(vout)),    abs(v(xdut.xs2.tb)-v(vout)))))
Bgate2   gate2_v  0  V = max(max(abs(v(xdut.xs2.nga)-v(xdut.xs2.ta)), abs(v(xdut.xs2.ngb)-v(xdut.xs2.tb))),
+                        max(max(abs(v(xdut.xs2.nga)-v(xdut.v1)), abs(v(xdut.xs2.ngb)-v(xdut.v1))),
+                            abs(v(xdut.xs2.nga)-v(xdut.xs2.ngb))))

Breset2  reset2_v 0  V = max(abs(v(xdut.xs2.rg)-v(xdut.v1)),
+                        max(abs(v(xdut.xs2.rg)-v(xdut.xs2.nga)), abs(v(xdut.xs2.rg)-v(xdut.xs2.ngb))))

* ----------------------------------------------------------------------------
* Totals
* ----------------------------------------------------------------------------

Bswitch  switch_v    0  V = max(max(max(v(top1_v), v(gate1_v)), max(v(top2_v), v(gate2_v))),
+                           max(max(v(reset1_v), v(reset2_v)),
+                               max(abs(v(xdut.vpump)-v(xdut.v1)), abs(v(xdut.v1)-v(vout)))))
Bhigh    plate_high  0  V = max(max(v(xdut.xs1.ba), v(xdut.xs1.bb)), max(v(xdut.xs2.ba), v(xdut.xs2.bb)))
Blow     plate_low   0  V = min(min(v(xdut.xs1.ba), v(xdut.xs1.bb)), min(v(xdut.xs2.ba), v(xdut.xs2.bb)))
