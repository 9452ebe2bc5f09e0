* ==============================================================================
* eskarn_model.spice: behavioural chain from the Verilog-A model
* ==============================================================================

* The attenuator and the amplifier of model/eskarn.va joined at the LNA's input
* and at VSS, as on the die. REF is the board ground, which VSSA, VSSB and
* VSSRF reach through their bonds inside the blocks' figures. VSS needs its
* own bond in the deck (0.1 nH in the benches). The cards eskarn_attenuator_card
* and eskarn_amplifier_card come from the model bench at one corner, and the
* deck loads build/model/eskarn.osdi by pre_osdi.
.subckt eskarn_model RFIN RFOUT VSS REF state=0
Natt RFIN lna_in VSS REF eskarn_attenuator_card state={state}
Namp lna_in RFOUT VSS REF eskarn_amplifier_card
.ends eskarn_model
