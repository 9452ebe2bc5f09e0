Eskarn model bench: attenuator alone
* ==============================================================================
* atten.sp: attenuator three-port in six states at 2.45 GHz
* ==============================================================================

* The whole front end in the chain's package, with ports at RFIN, ATTOUT and
* VSS, each referred to the board ground, so that the attenuator is simulated
* from the same netlist as the chain. VSS is a terminal of the model, which the
* amplifier shares, so the package's VSS bond ends on a spare node here and the
* model's deck puts it back. A 1 H bias tee holds VSS at the board's DC level
* and is open at 2.45 GHz.

* Every path from the macro to the board is in exactly one of the two block
* runs, so that the composed model counts each once. This run keeps the
* attenuator's: the ports, the VSSA, VSSB and VSSC bonds and the control pins.
* The amplifier's pins (LGIN, RFOUT and VSSRF) are tied to VSS, EN to VDD, and
* the supply bond is opened at 2.45 GHz by 1 H in the feed. The LNA, the
* buffer, the bias and the decoupling then move with VSS and reach the board
* through none of their own paths. Left open instead, the LNA's gate and
* source float at 2.45 GHz, and at ss_hot the attenuator's element from VSS to
* the board came out at -9.7 - j109 ohm in state 0, on which the model's
* two-tone transient stopped.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param state=0
.csparam high={vdd}
.include $ROOT/bench/fixture.spice

* ------------------------------------------------------------------------------
* Front end and supply
* ------------------------------------------------------------------------------
Xdut rfin out vss vss att1 att2 att3 att4 att5 vdd vdd vss vssa vssb vssc vss eskarn_open
Xpkg supply vdd spare vssa vssb vssc 0 package
Xctl att1 att2 att3 att4 att5 controls
Vsup feed 0 {vdd}
Lfeed feed supply 1

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
Vport1 emf1 0 dc 0 ac 2
Rport1 emf1 rfin 50
Vport2 emf2 0 dc 0 ac 0
Rport2 emf2 out 50
Vport3 emf3 0 dc 0 ac 0
Rport3 emf3 vss 50
Ltee   vss 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(rfin) v(out) v(vss)

* The pins and port drives are altered in place, because a reset reads the
* whole front end again and took about a second a run.
foreach state 0 1 2 3 4 5
  foreach pin 1 2 3 4 5
    let level = $&high * ($state >= $pin)
    alter @v.xctl.vatt{$pin}[dc] = level
  end

  alter vport1 acmag = 2
  alter vport3 acmag = 0
  ac lin 1 2.45g 2.45g
  wrdata atten_{$state}_port1.dat v(rfin) v(out) v(vss)

  alter vport1 acmag = 0
  alter vport2 acmag = 2
  ac lin 1 2.45g 2.45g
  wrdata atten_{$state}_port2.dat v(rfin) v(out) v(vss)

  alter vport2 acmag = 0
  alter vport3 acmag = 2
  ac lin 1 2.45g 2.45g
  wrdata atten_{$state}_port3.dat v(rfin) v(out) v(vss)
end
.endc
.end
