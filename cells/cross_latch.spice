* Cross-coupled starved latch: two halves, each with gated guard legs and a removable pull-up part
.subckt cross_latch a b en1 en1b en2 en2b any pullup_weak pbias nbias vdd vss
Xha a b en1 en1b en2 en2b any pullup_weak pbias nbias vdd vss latch_half
Xhb b a en1 en1b en2 en2b any pullup_weak pbias nbias vdd vss latch_half
.ends cross_latch

.subckt latch_half out in en1 en1b en2 en2b any pullup_weak pbias nbias vdd vss
+ wlp=19u wpw=9u wln=0.78u wgp=6u wgn=3u

* PULL-UP
* Lp/In about 2.3 at tt with both parts on, so the latch breaks the 1010 and 0101 ties at 0.9 V slow.
* pullup_weak turns the removable part off, which takes twice its width past the RSNM(L) zero at 0.9 V slow.
XMpst pu pbias vdd vdd sg13_lv_pmos w={wlp} l=0.3u ng=4 as={wlp*0.11u} ad={wlp*0.11u} ps={wlp/2+2u} pd={wlp/2+2u}
XMpwe pw pullup_weak vdd vdd sg13_lv_pmos w={1.17*wpw} l=0.13u ng=2 as={wpw*0.2u} ad={wpw*0.18u} ps={1.17*wpw+1.6u} pd={1.17*wpw+0.6u}  ; width ratio of the pbias diode's enable
XMpws pu pbias pw vdd sg13_lv_pmos w={wpw} l=0.3u ng=2 as={wpw*0.2u} ad={wpw*0.15u} ps={wpw+1.6u} pd={wpw+0.6u}
XMpsw out in pu vdd sg13_lv_pmos w=4u l=0.15u ng=2 as=0.8p ad=0.6p ps=6.4u pd=4.6u                         ; matches the inverter switch

* PULL-DOWN
* Ln/Ip about 0.14, so the rising node keeps most of its current.
XMnsw out in pd vss sg13_lv_nmos w=1.3u l=0.15u as=0.39p ad=0.39p ps=3.2u pd=3.2u                          ; carries Ln alone, so half the inverter switch
XMnst pd nbias vss vss sg13_lv_nmos w={wln} l=0.3u as={wln*0.3u} ad={wln*0.3u} ps={2*wln+0.6u} pd={2*wln+0.6u}

* GUARD GATING
* The guard switches follow a copy of the other node that exists only while a guard pin is high.
* In mission mode inb rests high, so every guard switch is off and the ring node carries one
* NAND input and four drains.
Xin in any inb vdd vss guard_nand
XMgnp gn inb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMgnn gn inb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xgp inb any gp vdd vss guard_nand

* GUARD PULL-UP LEGS
* Each leg adds about a fifth of the latch pull-up. Its switch sees the full supply on its gate.
XMpg1e pg1e en1b vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2 as=1.8p ad=1.4p ps=12.4u pd=9.6u
XMpg1s pg1 pbias pg1e vdd sg13_lv_pmos w={wgp} l=0.3u as={wgp*0.3u} ad={wgp*0.3u} ps={2*wgp+0.6u} pd={2*wgp+0.6u}
XMpg1w out gp pg1 vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMpg2e pg2e en2b vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2 as=1.8p ad=1.4p ps=12.4u pd=9.6u
XMpg2s pg2 pbias pg2e vdd sg13_lv_pmos w={wgp} l=0.3u as={wgp*0.3u} ad={wgp*0.3u} ps={2*wgp+0.6u} pd={2*wgp+0.6u}
XMpg2w out gp pg2 vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* GUARD PULL-DOWN LEGS
* Each leg adds about 0.55 Ip: one step leaves Ln below Ip, two take it past.
XMng1w out gn ng1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
XMng1s ng1 nbias ng1e vss sg13_lv_nmos w={wgn} l=0.3u as={wgn*0.3u} ad={wgn*0.3u} ps={2*wgn+0.6u} pd={2*wgn+0.6u}
XMng1e ng1e en1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.2p ad=0.9p ps=8.4u pd=6.6u
XMng2w out gn ng2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
XMng2s ng2 nbias ng2e vss sg13_lv_nmos w={wgn} l=0.3u as={wgn*0.3u} ad={wgn*0.3u} ps={2*wgn+0.6u} pd={2*wgn+0.6u}
XMng2e ng2e en2 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.2p ad=0.9p ps=8.4u pd=6.6u
.ends latch_half

* Guard pins taken with nodeset, so the preset drivers never fight a guard leg
.subckt guard_control guard guard2 nodeset en1 en1b en2 en2b any vdd vss
Xa1 guard nodeset en1b vdd vss guard_nand
Xa2 guard2 nodeset en2b vdd vss guard_nand
XMi1p en1 en1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMi1n en1 en1b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMi2p en2 en2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMi2n en2 en2b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xor en1b en2b any vdd vss guard_nand
.ends guard_control

* NOT (a AND b)
.subckt guard_nand a b y vdd vss
XMpa y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMpb y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMna y a xa vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMnb xa b vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
.ends guard_nand
