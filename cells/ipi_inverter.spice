* Initial-voltage preset-able inverter: starved inverter, unstarved preset driver, local nodeset inverter
.subckt ipi_inverter in out preset nodeset pbias nbias vdd vss
+ wsp=15.4u wsn=5.5u

* LOCAL NODESET AND PRESET INVERTERS
XMnsp nsb nodeset vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMnsn nsb nodeset vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMprp prb preset vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMprn prb preset vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* STARVED INVERTER
* The starving devices sit behind the enables at the rails and the switches at the output.
* A starving device between switch and output swings its own gate-source charge every edge,
* which capped the ring near 400 MHz.
XMpen xp1 nsb vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4 as=3.3p ad=2.7p ps=26u pd=20u                   ; under 20 mV at the edge, replicated in the pbias diode
XMpst xp2 pbias xp1 vdd sg13_lv_pmos w={wsp} l=0.3u ng=4 as={wsp*0.11u} ad={wsp*0.11u} ps={wsp/2+2u} pd={wsp/2+2u}  ; 5.6 times the pbias diode
XMpsw out in xp2 vdd sg13_lv_pmos w=4u l=0.15u ng=2 as=0.8p ad=0.6p ps=6.4u pd=4.6u                   ; 0.6 um2 for trip-point matching
XMnsw out in xn2 vss sg13_lv_nmos w=2.6u l=0.15u ng=2 as=0.52p ad=0.39p ps=4.6u pd=3.2u               ; 0.39 um2
XMnst xn2 nbias xn1 vss sg13_lv_nmos w={wsn} l=0.3u ng=2 as={wsn*0.2u} ad={wsn*0.15u} ps={wsn+2u} pd={wsn+1.2u}  ; 5.3 times the nbias diode, which carries 1.07 pbias diode currents
XMnen xn1 nodeset vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.6p ad=1.2p ps=11.5u pd=8.9u                ; under 20 mV at the edge, replicated in the nbias diode

* PRESET DRIVER
* Unstarved tri-state inverter of prb. It must hold the node against the latch half with
* both guard legs on at every corner.
XMpd1 xd1 prb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.2p ad=0.9p ps=8.4u pd=6.6u
XMpd2 out nodeset xd1 vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XMnd2 out nsb xd2 vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.45p ad=0.45p ps=3.9u pd=3.9u
XMnd1 xd2 prb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.6p ad=0.45p ps=5.2u pd=3.9u
.ends ipi_inverter
