Eskarn startup bench
* ==============================================================================
* startup.sp: bias settling after a 10 us supply ramp
* ==============================================================================

* VDD and EN ramp together. Three currents (the supply, M1 through the VSSRF
* pin, and the supply less M1, which is the buffer's follower and the bias)
* are compared at 12 us against their final values, and the worst error is
* printed. The follower is read as that difference because the extracted
* buffer has no device named M1 to probe. A reference that never starts would
* read the same small current twice, so no figure is printed when the final
* supply current is below half its 13.3 mA budget, and the run fails. Every
* current has settled to a few parts in 1e5 by 16 us, so the final values are
* taken at 16 us, and --at final_time=40u restores the long form. The run
* goes 20 ns past that point, because a measure at the run's very end can
* find nothing.

.param state=0 final_time=16u
.csparam final_at={final_time}
.csparam tran_stop={final_time + 20n}
.include $ROOT/bench/fixture.spice

* ------------------------------------------------------------------------------
* Device and supply
* ------------------------------------------------------------------------------
Xdut rfin rfout att1 att2 att3 att4 att5 en vdd vss vssa vssb vssc lna_return eskarn
Xpkg supply vdd vss vssa vssb vssc 0 package
Xctl att1 att2 att3 att4 att5 controls
Vsup supply 0 pwl(0 0 10u {vdd})
Ren  supply en 100
Vlna lna_return 0 0

* ------------------------------------------------------------------------------
* Ports, quiet
* ------------------------------------------------------------------------------
Rsource rfin 0 50
Rload   rfout vss 50

* Trapezoidal steps of at most 5 ns, because with the attenuator's well diodes
* gear integration stopped on a timestep too small early in the ramp at
* ff_cold (doc/notes/well-diode-convergence.md).
.option method=trap

.control
save i(vsup) i(vlna)
tran 10n $&tran_stop 0 5n

let supply = -i(vsup)
let lna = i(vlna)
let buffer = supply - lna

meas tran supply_early find supply at=12u
meas tran supply_final find supply at=$&final_at
meas tran lna_early find lna at=12u
meas tran lna_final find lna at=$&final_at
meas tran buffer_early find buffer at=12u
meas tran buffer_final find buffer at=$&final_at

let supply_error = 100 * abs(supply_early - supply_final) / supply_final
let lna_error = 100 * abs(lna_early - lna_final) / lna_final
let buffer_error = 100 * abs(buffer_early - buffer_final) / buffer_final
let settle_error_pct = max(max(supply_error, lna_error), buffer_error)
echo "supply_error_pct = $&supply_error"
echo "lna_error_pct = $&lna_error"
echo "buffer_error_pct = $&buffer_error"

if supply_final < 6.65m
  echo "startup: final supply current $&supply_final A is below half its budget"
else
  echo "settle_error_pct = $&settle_error_pct"
end
.endc
.end
