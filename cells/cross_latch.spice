* Cross-coupled starved latch with guard legs on each pull-up and pull-down
.subckt cross_latch a b guard guard2 pbias nbias vdd vss
+ wlp=7.8u wln=1.68u wgp=1.2u wgn=0.6u
XMgi1p gb guard vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMgi1n gb guard vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMgi2p g2b guard2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMgi2n g2b guard2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xha a b gb g2b guard guard2 pbias nbias vdd vss latch_half wlp={wlp} wln={wln} wgp={wgp} wgn={wgn}
Xhb b a gb g2b guard guard2 pbias nbias vdd vss latch_half wlp={wlp} wln={wln} wgp={wgp} wgn={wgn}
.ends cross_latch

.subckt latch_half out in gb g2b guard guard2 pbias nbias vdd vss
+ wlp=7.8u wln=1.68u wgp=1.2u wgn=0.6u

* PULL-UP
XMpsw pu in vdd vdd sg13_lv_pmos w=3u l=0.2u as=0.9p ad=0.9p ps=6.6u pd=6.6u               ; matches the inverter switch
XMpst out pbias pu vdd sg13_lv_pmos w={wlp} l=0.3u ng=2 as={wlp*0.15u} ad={wlp*0.15u} ps={wlp+1.2u} pd={wlp+1.2u}  ; Lp/In about 1.3
XMpg1 pg1 gb pu vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMpgs1 out pbias pg1 vdd sg13_lv_pmos w={wgp} l=0.3u as={wgp*0.3u} ad={wgp*0.3u} ps={2*wgp+0.6u} pd={2*wgp+0.6u}
XMpg2 pg2 g2b pu vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMpgs2 out pbias pg2 vdd sg13_lv_pmos w={wgp} l=0.3u as={wgp*0.3u} ad={wgp*0.3u} ps={2*wgp+0.6u} pd={2*wgp+0.6u}

* PULL-DOWN
XMnst out nbias pd vss sg13_lv_nmos w={wln} l=0.3u as={wln*0.3u} ad={wln*0.3u} ps={2*wln+0.6u} pd={2*wln+0.6u}  ; Ln/Ip about 0.7
XMnsw pd in vss vss sg13_lv_nmos w=2u l=0.2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMngs1 out nbias ng1 vss sg13_lv_nmos w={wgn} l=0.3u as={wgn*0.3u} ad={wgn*0.3u} ps={2*wgn+0.6u} pd={2*wgn+0.6u}
XMng1 ng1 guard pd vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMngs2 out nbias ng2 vss sg13_lv_nmos w={wgn} l=0.3u as={wgn*0.3u} ad={wgn*0.3u} ps={2*wgn+0.6u} pd={2*wgn+0.6u}
XMng2 ng2 guard2 pd vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends latch_half
