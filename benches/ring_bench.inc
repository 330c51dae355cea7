* Shared bench circuit for the ring benches: supplies, reference, pins and loads around the edequa top level
.param code=7 preset=0 noise_scale=1 pullup_weak=0 trim_code=-1
.csparam trim_code={trim_code}
.csparam pullup_weak={pullup_weak}

* SUPPLY AND REFERENCE
* The reference is drawn from vdd through its own output resistance.
vdd vdd 0 {vdd}
viref vdd irefp 0
iref irefp iref 10u
rref irefp iref 5Meg

* PINS
* Static pins come through 1 kOhm, the release edge is 50 ps.
vt0 trim0s 0 {vdd*(code-2*floor(code/2))}
vt1 trim1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 trim2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 trim3s 0 {vdd*floor(code/8)}
rt0 trim0s trim0 1k
rt1 trim1s trim1 1k
rt2 trim2s trim2 1k
rt3 trim3s trim3 1k
vp1 p1s 0 0
vp2 p2s 0 0
vp3 p3s 0 0
vp4 p4s 0 0
rp1 p1s preset1 1k
rp2 p2s preset2 1k
rp3 p3s preset3 1k
rp4 p4s preset4 1k
vns nss 0 pwl(0 0 {release} 0 {release+50p} {vdd})
rns nss nodeset 1k
vg gs 0 0
vg2 g2s 0 0
rg gs guard 1k
rg2 g2s guard2 1k
vpw pws 0 {pullup_weak >= 1 ? vdd : 0}
rpw pws pullup_weak 1k

* DEVICE UNDER TEST
xdut iref trim0 trim1 trim2 trim3 preset1 preset2 preset3 preset4 nodeset guard guard2 pullup_weak
+ ph0 ph90 ph180 ph270 st_clk vdd 0 edequa

* SAMPLER LOADS
* An nmos switch gate whose charge over a full swing is 20 fF at tt.
xl0 0 ph0 0 0 sg13_lv_nmos w=11.8u l=0.13u as=3.5p ad=3.5p ps=24.2u pd=24.2u
xl1 0 ph90 0 0 sg13_lv_nmos w=11.8u l=0.13u as=3.5p ad=3.5p ps=24.2u pd=24.2u
xl2 0 ph180 0 0 sg13_lv_nmos w=11.8u l=0.13u as=3.5p ad=3.5p ps=24.2u pd=24.2u
xl3 0 ph270 0 0 sg13_lv_nmos w=11.8u l=0.13u as=3.5p ad=3.5p ps=24.2u pd=24.2u
