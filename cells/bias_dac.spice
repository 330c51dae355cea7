* Switched-unit trim DAC: Iu (14 + code) into the pbias diode, mirrored into the nbias diode
.subckt bias_dac iref trim0 trim1 trim2 trim3 pbias nbias vdd vss

* REFERENCE MIRROR
* Ten unit fingers take the 10 uA reference, so one unit leg sinks 1 uA.
XMref iref iref vss vss sg13_lv_nmos w=10u l=1u ng=10 as=1.8p ad=1.5p ps=22u pd=20u
Xwr iref vss cparasitic c=5f

* FIXED UNITS
* Fourteen units always reach the pbias diode and set the low end of the range.
XMfix pbias iref vss vss sg13_lv_nmos w=14u l=1u ng=14 as=2.4p ad=2.1p ps=30u pd=28u

* BINARY LEGS
* The code is static in use, so a unit that is off is switched off rather than steered to a
* dump node: steering burnt (15 - code) uA from vdd, 12 uW at the tt code.
Xb0 pbias trim0 iref vss dac_leg1
Xb1 pbias trim1 iref vss dac_leg2
Xb2 pbias trim2 iref vss dac_leg4
Xb3 pbias trim3 iref vss dac_leg8

* BIAS DIODES
* Each diode sits under a copy of the inverter's enable at the same width ratio, so the ring
* current stays a fixed multiple of the diode current although the enable drops some millivolts.
* The diodes run at about 10 uA/um (P) and 30 uA/um (N), so pbias keeps the DAC sinks
* out of triode at 0.9 V, ss, -20 C.
* The pbias diode is 7% narrower than its copy XMcp. That raises every starved current (inverters,
* latch halves, guard legs) by 7% with their ratios unchanged, so the ring still reaches 500 MHz
* at 0.9 V, ss, -20 C, code 15, with the phase buffers' input load.
XMdpe dpe vss vdd vdd sg13_lv_pmos w=3.18u l=0.13u as=0.95p ad=0.95p ps=6.96u pd=6.96u
XMdp pbias pbias dpe vdd sg13_lv_pmos w=2.73u l=0.3u as=0.82p ad=0.82p ps=6.06u pd=6.06u
XMcpe cpe vss vdd vdd sg13_lv_pmos w=3.4u l=0.13u as=1.02p ad=1.02p ps=7.4u pd=7.4u
XMcp nbias pbias cpe vdd sg13_lv_pmos w=2.92u l=0.3u as=0.88p ad=0.88p ps=6.4u pd=6.4u
XMdn nbias nbias dne vss sg13_lv_nmos w=1.04u l=0.3u as=0.31p ad=0.31p ps=2.7u pd=2.7u
XMdne dne vdd vss vss sg13_lv_nmos w=1.51u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u

* BIAS DECOUPLING
* About 1.5 pF each holds the gates of the starving devices against the ring's edges.
XMcapp vdd pbias vdd vdd sg13_lv_pmos w=10u l=10u as=3p ad=3p ps=20.6u pd=20.6u
XMcapn vss nbias vss vss sg13_lv_nmos w=10u l=10u as=3p ad=3p ps=20.6u pd=20.6u
.ends bias_dac

* One switched leg of n units.
.subckt dac_leg1 sum bit gref vss
XMu x gref vss vss sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMs sum bit x vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends dac_leg1

.subckt dac_leg2 sum bit gref vss
XMu x gref vss vss sg13_lv_nmos w=2u l=1u ng=2 as=0.36p ad=0.3p ps=4.4u pd=2.6u
XMs sum bit x vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends dac_leg2

.subckt dac_leg4 sum bit gref vss
XMu x gref vss vss sg13_lv_nmos w=4u l=1u ng=4 as=0.66p ad=0.6p ps=8.8u pd=5.2u
XMs sum bit x vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends dac_leg4

.subckt dac_leg8 sum bit gref vss
XMu x gref vss vss sg13_lv_nmos w=8u l=1u ng=8 as=1.26p ad=1.2p ps=17.6u pd=10.4u
XMs sum bit x vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends dac_leg8
