* ----------------------------------------------------------------------------
* charge_integrator.spice  folded-cascode integrator with feedback bank
* ----------------------------------------------------------------------------

.subckt charge_integrator AVDD VSS IN OUT VREF VTEST IB_INT IB_CAS RST RSTB
+ SEL3 SEL2 SEL1 SEL0 SELB3 SELB2 SELB1 SELB0 TV TVB TR TRB

* amplifier and feedback bank
xamplifier AVDD VSS VREF IN OUT IB_INT IB_CAS integrator_amplifier
xbank      IN OUT VREF SEL3 SEL2 SEL1 SEL0 SELB3 SELB2 SELB1 SELB0 AVDD VSS feedback_bank

* reset switch
* An NMOS alone, because the summing node sits at VREF whatever the output does, where a PMOS
* half stays off and would only couple AVDD into the summing node through its well and gate.
* About 1 kohm against the 30 pF line is a 30 ns pole, well inside the 1 us reset.
* The charge that the switch leaves on the summing node is integrated as the reset pedestal.
* A half-size dummy with both ends on the summing node takes it back as RSTB rises. It works
* only because the level shifter drives RSTB from RST through an inverter, so the switch is
* off before the dummy turns on.
xreset_n   IN RST  OUT VSS  sg13_hv_nmos w=2u l=0.45u ng=1      ; 1 kohm at VREF
xreset_d   IN RSTB IN  VSS  sg13_hv_nmos w=1u l=0.45u ng=1      ; half of the reset switch

* test injection
xtest_cap  IN PLATE cap_cmim w=31.57u l=31.57u                    ; 1.5 pF with perimeter
xtest_vn   PLATE TV  VTEST VSS  sg13_hv_nmos w=4u l=0.45u ng=1    ; 1.5 pF plate in a few ns
xtest_vp   PLATE TVB VTEST AVDD sg13_hv_pmos w=10u l=0.45u ng=1   ; VTEST reaches 2.8 V
xtest_rn   PLATE TR  VREF  VSS  sg13_hv_nmos w=4u l=0.45u ng=1    ; plate back on VREF, NMOS alone

* wire loads
xwire_in   IN  VSS cparasitic C=5f                                 ; summing node to reset and test cap
xwire_out  OUT VSS cparasitic C=5f                                 ; output run to the filter

.ends charge_integrator
