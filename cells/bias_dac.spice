* Current-steering trim DAC: Iu (14 + code) into the pbias diode, mirrored into the nbias diode
.subckt bias_dac iref trim0 trim1 trim2 trim3 pbias nbias vdd vss

* REFERENCE MIRROR
* Ten unit fingers take the 10 uA reference, so one unit leg sinks 1 uA.
XMref iref iref vss vss sg13_lv_nmos w=10u l=1u ng=10 as=1.8p ad=1.5p ps=22u pd=20u
Xwr iref vss cparasitic c=5f

* FIXED UNITS
* Fourteen units always reach the pbias diode and set the low end of the range.
XMfix pbias iref vss vss sg13_lv_nmos w=14u l=1u ng=14 as=2.4p ad=2.1p ps=30u pd=28u

* BINARY LEGS
Xb0 pbias vdd trim0 iref vss vdd dac_leg1
Xb1 pbias vdd trim1 iref vss vdd dac_leg2
Xb2 pbias vdd trim2 iref vss vdd dac_leg4
Xb3 pbias vdd trim3 iref vss vdd dac_leg8

* BIAS DIODES
* Same length as the starving devices, so the ring current is a width ratio of the diode current.
XMdp pbias pbias vdd vdd sg13_lv_pmos w=0.75u l=0.3u as=0.23p ad=0.23p ps=2.1u pd=2.1u
XMcp nbias pbias vdd vdd sg13_lv_pmos w=0.75u l=0.3u as=0.23p ad=0.23p ps=2.1u pd=2.1u
XMdn nbias nbias vss vss sg13_lv_nmos w=0.3u l=0.3u as=0.09p ad=0.09p ps=1.2u pd=1.2u
.ends bias_dac

* One steered leg of n units: the unit sinks always run, the bit picks sum or dump.
.subckt dac_leg1 sum dump bit gref vss vdd
XMu x gref vss vss sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xsw sum dump bit x vss vdd dac_switch
.ends dac_leg1

.subckt dac_leg2 sum dump bit gref vss vdd
XMu x gref vss vss sg13_lv_nmos w=2u l=1u ng=2 as=0.36p ad=0.3p ps=4.4u pd=2.6u
Xsw sum dump bit x vss vdd dac_switch
.ends dac_leg2

.subckt dac_leg4 sum dump bit gref vss vdd
XMu x gref vss vss sg13_lv_nmos w=4u l=1u ng=4 as=0.66p ad=0.6p ps=8.8u pd=5.2u
Xsw sum dump bit x vss vdd dac_switch
.ends dac_leg4

.subckt dac_leg8 sum dump bit gref vss vdd
XMu x gref vss vss sg13_lv_nmos w=8u l=1u ng=8 as=1.26p ad=1.2p ps=17.6u pd=10.4u
Xsw sum dump bit x vss vdd dac_switch
.ends dac_leg8

.subckt dac_switch sum dump bit x vss vdd
XMbi bitb bit vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMbn bitb bit vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMs1 sum bit x vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMs2 dump bitb x vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends dac_switch
