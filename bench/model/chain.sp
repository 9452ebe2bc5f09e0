Eskarn model bench: whole chain
* ==============================================================================
* chain.sp: whole chain's S21 and S11 in six states at 2.45 GHz
* ==============================================================================

* The chain's transistors in the package of every bench, as the sparam bench
* has them, from port 1 only.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param state=0
.csparam high={vdd}
.include $ROOT/bench/fixture.spice

* ------------------------------------------------------------------------------
* Device and supply
* ------------------------------------------------------------------------------
Xdut rfin rfout att1 att2 att3 att4 att5 en vdd vss vssa vssb vssc 0 eskarn
Xpkg supply vdd vss vssa vssb vssc 0 package
Xctl att1 att2 att3 att4 att5 controls
Vsup supply 0 {vdd}
Ven  enable 0 {vdd}
Ren  enable en 100

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
Vport1 emf1 0 dc 0 ac 2
Rport1 emf1 rfin 50
Rport2 rfout vss 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(rfin) v(rfout) v(vss)

* The pins are altered in place, because a reset reads the whole front end
* again.
foreach state 0 1 2 3 4 5
  foreach pin 1 2 3 4 5
    let level = $&high * ($state >= $pin)
    alter @v.xctl.vatt{$pin}[dc] = level
  end
  ac lin 1 2.45g 2.45g
  let port2 = v(rfout) - v(vss)
  wrdata chain_{$state}.dat v(rfin) port2
end
.endc
.end
