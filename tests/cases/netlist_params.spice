* Parameter defaults, an expression, a continuation and a nested instance
.subckt pair a b vdd vss
+ wn=2u wp={2*wn}
XMn a b vss vss sg13_lv_nmos w={wn} l=0.13u ng=2 as=0.3p ; a comment
XMp a b vdd vdd sg13_lv_pmos w={1.5*wp} l=0.15u
Xinner b a vdd vss inner wi=3u
.ends pair
.subckt inner x y vdd vss wi=1u
XMi y x vss vss sg13_lv_nmos w={wi} l=0.3u
Xw y vss cparasitic c=1f
.ends inner
