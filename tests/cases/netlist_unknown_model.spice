.subckt bad a vss
XMq a a vss vss no_such_model w=1u l=0.13u
.ends bad
