* Even ring of four preset-able starved inverters held in quadrature by two latches
.include ipi_inverter.spice
.include cross_latch.spice
.subckt ring_core n1 n2 n3 n4 preset1 preset2 preset3 preset4 nodeset guard guard2 pullup_weak pbias nbias vdd vss

* STAGES
Xs1 n4 n1 preset1 nodeset pbias nbias vdd vss ipi_inverter
Xs2 n1 n2 preset2 nodeset pbias nbias vdd vss ipi_inverter
Xs3 n2 n3 preset3 nodeset pbias nbias vdd vss ipi_inverter
Xs4 n3 n4 preset4 nodeset pbias nbias vdd vss ipi_inverter

* LATCHES
XlA n1 n3 en1 en1b en2 en2b any pullup_weak pbias nbias vdd vss cross_latch
XlB n2 n4 en1 en1b en2 en2b any pullup_weak pbias nbias vdd vss cross_latch

* GUARD CONTROL
Xgc guard guard2 nodeset en1 en1b en2 en2b any vdd vss guard_control

.ends ring_core
