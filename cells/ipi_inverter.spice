* Initial-voltage preset-able inverter: starved inverter, unstarved preset driver, local nodeset inverter
.subckt ipi_inverter in out preset nodeset pbias nbias vdd vss
+ wsp=6u wsn=2.4u

* LOCAL NODESET AND PRESET INVERTERS
XMnsp nsb nodeset vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u   ; minimum logic, static
XMnsn nsb nodeset vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMprp prb preset vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMprn prb preset vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* STARVED INVERTER
* Enables sit at the rails and are wide, so they drop a few mV at the starved current.
XMpen xp1 nsb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=0.9p ad=0.9p ps=7.8u pd=7.8u       ; under 20 mV at 0.9 V, ss
XMpsw xp2 in xp1 vdd sg13_lv_pmos w=3u l=0.2u as=0.9p ad=0.9p ps=6.6u pd=6.6u               ; 0.6 um2 for trip-point matching
XMpst out pbias xp2 vdd sg13_lv_pmos w={wsp} l=0.3u ng=2 as={wsp*0.15u} ad={wsp*0.15u} ps={wsp+1.2u} pd={wsp+1.2u}  ; next to the output
XMnst out nbias xn2 vss sg13_lv_nmos w={wsn} l=0.3u ng=2 as={wsn*0.15u} ad={wsn*0.15u} ps={wsn+1.2u} pd={wsn+1.2u}
XMnsw xn2 in xn1 vss sg13_lv_nmos w=2u l=0.2u as=0.6p ad=0.6p ps=4.6u pd=4.6u               ; 0.4 um2 for trip-point matching
XMnen xn1 nodeset vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.45p ad=0.45p ps=4.8u pd=4.8u

* PRESET DRIVER
* Unstarved tri-state inverter of prb, so it beats the latch half with both guard legs on.
XMpd1 xd1 prb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMpd2 out nodeset xd1 vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMnd2 out nsb xd2 vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMnd1 xd2 prb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends ipi_inverter
