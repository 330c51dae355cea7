# Quadrature deck cannot probe stage 1 of the extracted core

## What was seen

`signoff sim signoff/edequa.toml quadrature --corner tt --samples 0` with the extracted core ran the trim search (code 15, 490.4 MHz) and then stopped with "vector xdut.xcore.xs1.xp1 is not available", so the run gave no figures.

## Cause

The enable-drop measure reads xp1 and xn1 inside stage 1 as xdut.xcore.xs1.xp1 and xdut.xcore.xs1.xn1. The extracted ring_core is flat and names those nets xs1_xp1 and xs1_xn1, and signoff does not rewrite a probe into a drawn cell that sits below a schematic level (edequa here).

## Fix

The deck now probes xdut.xcore.xs1_xp1 and xdut.xcore.xs1_xn1, because every bench of signoff/edequa.toml simulates the extracted core. It gives code 15, 499.5 MHz, 0.242 deg and an enable drop of 17.8 mV at tt (`make demo`, extracted core). A run with --schematic now needs the dotted names again, and the deck says so beside the measure.
