Eskarn model bench: attenuator alone
* ==============================================================================
* atten.sp: attenuator three-port in six states at 2.45 GHz
* ==============================================================================

* The attenuator with its drivers in the chain's package, with ports at RFIN,
* OUT and VSS, each referred to the board ground. VSS is a terminal of the
* model, which the amplifier shares, so the package's VSS bond ends on a spare
* node here and the model's deck puts it back. A 1 H bias tee holds VSS at the
* board's DC level and is open at 2.45 GHz.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param state=0 drive1=2 drive2=0 drive3=0
.include $ROOT/bench/fixture.spice

* ------------------------------------------------------------------------------
* Attenuator with its drivers
* ------------------------------------------------------------------------------
* EN on the supply, so the pins set the state
Xatt rfin out att1 att2 att3 att4 att5 vdd vdd vss vssa vssb vssc attenuator
Xpkg supply vdd spare vssa vssb vssc 0 package
Xctl att1 att2 att3 att4 att5 controls
Vsup supply 0 {vdd}

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
Vport1 emf1 0 dc 0 ac {drive1}
Rport1 emf1 rfin 50
Vport2 emf2 0 dc 0 ac {drive2}
Rport2 emf2 out 50
Vport3 emf3 0 dc 0 ac {drive3}
Rport3 emf3 vss 50
Ltee   vss 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(rfin) v(out) v(vss)

foreach state 0 1 2 3 4 5
  alterparam state = $state
  alterparam drive1 = 2
  alterparam drive2 = 0
  alterparam drive3 = 0
  reset
  ac lin 1 2.45g 2.45g
  wrdata atten_{$state}_port1.dat v(rfin) v(out) v(vss)

  alterparam drive1 = 0
  alterparam drive2 = 2
  reset
  ac lin 1 2.45g 2.45g
  wrdata atten_{$state}_port2.dat v(rfin) v(out) v(vss)

  alterparam drive2 = 0
  alterparam drive3 = 2
  reset
  ac lin 1 2.45g 2.45g
  wrdata atten_{$state}_port3.dat v(rfin) v(out) v(vss)
end
.endc
.end
