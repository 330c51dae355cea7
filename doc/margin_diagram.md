# Design margin diagram

The diagram places the latch by two strengths relative to the inverter: the latch pull-down starving width over the inverter's (x) and the latch pull-up starving width over the inverter's (y). It is the reference paper's diagram of ncon and pcon on the SNM stage. Where the latch is stronger than drawn, the extra width goes into the two guard legs with both guard pins high, as the guard step adds it, and where it is weaker the main legs shrink. At every grid point the SNM stage runs at codes 0, 3 and 15, and the worst code's RSNM(H), RSNM(L) and WSNM are kept.

![Design margin diagram](margin_diagram.png)

`make dmd` on commit 5a8d0ef (schematic, nominal), drawn again with `python3 -m benches.dmd --replot` on a later commit: 336 SNM-stage runs on an 8 by 7 grid at tt, ss_cold, ss_hot, ff_cold, ff_hot and ss with 27 C, and 18 guard-bench runs on a 3 by 3 grid at ss_cold and ff_hot. It took about 100 minutes on two cores beside other work. The run folders are not kept.

## Lines and points

- RSNM(H) and WSNM are the same fight of the inverter pull-up Ip against the latch pull-down Ln. Their zero lines stand near x = 0.75 to 0.85 at the fast corners and near x = 0.95 to 1.0 at the slow ones, almost independent of y.
- Below y of about 2, WSNM bends to the right: with a weaker latch pull-up the inverter pull-down helps the write from the other side, and at ss the write stays positive out to x = 1.45 for y of 1.5 and below.
- RSNM(L) crosses zero between y = 0.7 and 1.1 at tt and the fast corners, and between y = 1.1 and 1.5 at the slow ones (at ss with 27 C it is -14 mV at y = 1.1). Below the line the stage reads -vdd, so the drawn contour sits close to the upper grid row; the zero itself lies between the rows.
- The design point is (0.142, 1.82). One guard step is the vector (0.545, 0.390) and the pullup_weak step (0, -0.584).

| Point | Position | Where it lies |
|---|---|---|
| design | (0.14, 1.82) | inside at every condition, RSNM(L) 39 mV at ss_cold at the worst code |
| one guard step | (0.69, 2.21) | inside the RSNM(H) and WSNM lines at every condition, closest at ff_cold |
| two guard steps | (1.23, 2.60) | past the WSNM line at every condition |
| pullup_weak | (0.14, 1.24) | just above the RSNM(L) line at the slow corners (11.6 mV at ss_cold) |
| twice pullup_weak | (0.14, 0.65) | below the RSNM(L) line at every condition |

## Full ring

| Grid point | ss_cold | ff_hot |
|---|---|---|
| (0.14, 1.1) | some states neither start nor halt | some states neither start nor halt |
| (0.74, 1.1) | 16 start | 16 start |
| (1.34, 1.1) | failed to simulate | some states neither start nor halt |
| (0.14, 1.8) | failed to simulate | 16 start |
| (0.74, 1.8) | 16 start | 16 start |
| (1.34, 1.8) | failed to simulate | 0 start, 16 halted |
| (0.14, 2.5) | 16 start | 16 start |
| (0.74, 2.5) | 16 start | 16 start |
| (1.34, 2.5) | 0 start, 16 halted | 0 start, 16 halted |

The full ring agrees with the SNM stage on the write: past the WSNM line it halts from every preset. At (0.14, 1.1) the 0101 and 1010 states hold with each latch pair at ratioed levels (0.122 and 0.127 V, 0.857 and 0.857 V at ss_cold), as RSNM(L) of -900 mV predicts. At ff_hot the same point reads RSNM(L) of only 1 to 38 mV on the stage, and the ring holds those states too (0.213 and 0.566 V), so the stage's read margin is optimistic within a few tens of millivolts of its zero. At (0.74, 1.1) the ring starts although the stage reads both read margins negative there. At (1.34, 1.1) at ff_hot n1 swings but not every node reaches full swing, so the ring runs in a mode that is neither a start nor a halt.

Three ring points failed to simulate at ss_cold: the operating point of the preset state 0101 or 0110 did not converge (gmin and source stepping both failed). Two of them have the guard legs on with both latch widths changed. The third, (0.14, 1.8), is the drawn latch with its pull-up starving width 1.5% narrower and its guard legs off, so the failure is numerical and not a property of the point. The rows run at the drawn widths, where every preset converged at every corner.

## Design point

The diagram and the guard bench agree on the step: one step stays inside the write boundary at every corner and two steps cross it at ss with 27 C (doc/guard_step.md). The pullup_weak step lies on the same diagram along y, sized so that one step leaves RSNM(L) positive and two steps take it past zero at the slow corners.
