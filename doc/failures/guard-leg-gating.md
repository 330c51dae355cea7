# Guard legs gated by the ring node slow the mission ring

## What was seen

The first form of the whole parallel guard legs gated each leg's switch directly from the other ring node, as the half's own switch is. With the enables at the rails and the guard off, the ring at tt, code 3, fell from about 476 MHz to 277 MHz (scratch ring harness on the schematic, 15 to 30 ns). With the enables moved next to the output and 2 um switches it ran at 369 MHz. A pullup_weak part built as a third leg with its own switch cost 22% of the frequency on its own. A second form with the enable between the starving device and the switch kept the speed but weakened the steps: with two steps the WSNM at ss, 0.9 V, 27 C was still +61 mV at code 15 (SNM stage, schematic).

## Cause

A leg whose switch follows the ring node swings its inner node every edge even with its enable off. The starving device's channel charge and the switch's gate charge then load the ring node in mission mode. In the middle position the enable's own drop came out of the step at 0.9 V.

## Fix

The guard switches follow a gated copy of the other node (inb = NAND(in, any), where any is high only while a guard pin is high). In mission mode inb rests high, every guard switch is off and static, and the ring node carries one NAND input and four drains. The enables sit at the rails, driven from guard_control, which also takes the guard pins with nodeset so the preset drivers never fight a leg. pullup_weak switches the removable part of the main pull-up at the rail, behind the main switch, so it adds no device on the ring node.
