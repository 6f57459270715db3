* ============================================================================
* fixture.spice  Bench sources around the GLODUB macro
* ============================================================================

* ----------------------------------------------------------------------------
* 1 uA bias source
* ----------------------------------------------------------------------------
* A pfet_01v8 mirror from the supply, so its current collapses to leakage when
* the macro opens the IBIAS path. Only the output device hangs on SUPPLY, so a
* meter there counts the 1 uA with the macro's own current. The reference
* branch has a supply of its own.

.subckt bench_ibias SUPPLY IOUT VSS
Vrsup  rsup   VSS   {vdd}
Iref   gate   VSS   1u
Xdiode gate   gate  rsup   rsup   sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xout   IOUT   gate  SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_ibias

* ----------------------------------------------------------------------------
* Logic input driver
* ----------------------------------------------------------------------------
* Bench pins see 1 kohm and 20 fF behind an ideal edge.

.subckt bench_pin SOURCE PIN
Rsrc   SOURCE PIN   1k
Cpin   PIN    0     20f
.ends bench_pin
