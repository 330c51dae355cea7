* Cross-coupled starved latch with guard legs on each pull-up and pull-down
.subckt cross_latch a b guard guard2 pbias nbias vdd vss
+ wlp=28u wln=0.78u wgp=4.6u wgn=2.4u

* GUARD ENABLES
XMgi1p gb guard vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMgi1n gb guard vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMgi2p g2b guard2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMgi2n g2b guard2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* HALVES
Xha a b gb g2b guard guard2 pbias nbias vdd vss latch_half wlp={wlp} wln={wln} wgp={wgp} wgn={wgn}
Xhb b a gb g2b guard guard2 pbias nbias vdd vss latch_half wlp={wlp} wln={wln} wgp={wgp} wgn={wgn}
.ends cross_latch

.subckt latch_half out in gb g2b guard guard2 pbias nbias vdd vss
+ wlp=28u wln=0.78u wgp=4.6u wgn=2.4u

* PULL-UP
* Lp/In about 2.3 at tt, so the latch breaks the 1010 and 0101 ties down to 0.9 V slow at every code.
* At 1.4 the ties held at ss with code 15. Each guard leg adds about 0.3 In.
XMpst pu pbias vdd vdd sg13_lv_pmos w={wlp} l=0.3u ng=4 as={wlp*0.11u} ad={wlp*0.11u} ps={wlp/2+2u} pd={wlp/2+2u}
XMpgs1 pg1 pbias vdd vdd sg13_lv_pmos w={wgp} l=0.3u as={wgp*0.3u} ad={wgp*0.3u} ps={2*wgp+0.6u} pd={2*wgp+0.6u}
XMpg1 pu gb pg1 vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.8p ad=0.6p ps=6.4u pd=4.6u
XMpgs2 pg2 pbias vdd vdd sg13_lv_pmos w={wgp} l=0.3u as={wgp*0.3u} ad={wgp*0.3u} ps={2*wgp+0.6u} pd={2*wgp+0.6u}
XMpg2 pu g2b pg2 vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.8p ad=0.6p ps=6.4u pd=4.6u
XMpsw out in pu vdd sg13_lv_pmos w=4u l=0.15u ng=2 as=0.8p ad=0.6p ps=6.4u pd=4.6u                   ; matches the inverter switch

* PULL-DOWN
* Ln/Ip about 0.2, so the rising node keeps most of its current. Each guard leg adds
* about 0.55 Ip: one step leaves Ln below Ip, two take it past.
XMnsw out in pd vss sg13_lv_nmos w=2.6u l=0.15u ng=2 as=0.52p ad=0.39p ps=4.6u pd=3.2u
XMnst pd nbias vss vss sg13_lv_nmos w={wln} l=0.3u as={wln*0.3u} ad={wln*0.3u} ps={2*wln+0.6u} pd={2*wln+0.6u}
XMngs1 ng1 nbias vss vss sg13_lv_nmos w={wgn} l=0.3u as={wgn*0.3u} ad={wgn*0.3u} ps={2*wgn+0.6u} pd={2*wgn+0.6u}
XMng1 pd guard ng1 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMngs2 ng2 nbias vss vss sg13_lv_nmos w={wgn} l=0.3u as={wgn*0.3u} ad={wgn*0.3u} ps={2*wgn+0.6u} pd={2*wgn+0.6u}
XMng2 pd guard2 ng2 vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
.ends latch_half
