# hq_dts: first pre-amplifier

Source of every figure here: the schematic (ngspice runs of the SPICE netlists in circuits/ with the kit's models and estimated wire loads, no layout extracted), made by the bench described in the note "hq_dts: duty cycle, delay and power". That bench was run from a scratch folder and is not committed.

## What was seen

The first hq_dts used a complementary self-biased amplifier (NMOS and PMOS pairs sharing two tails whose gates hang on one output) and two inverters. On the ring with eight converters at 550 to 630 MHz, the delay from the input crossing was 300 to 450 ps, and the duty cycle was 44 to 47 % at tt, ss_hot and ff_cold.

## Cause

The ring nodes swing from 0 V to V(vr), which is 0.6 to 0.9 V. With that swing the self-bias node moved almost from rail to rail and switched the tails off for part of each half cycle. The stage then acted as slow ratioed logic, not as an amplifier, and its rising and falling edges came from different devices.

## Fix

The pre-amplifier is a PMOS pair with an NMOS current mirror. Its tail gate is tied low, so the pair compares the two input currents and switches at the input crossing. One inverter restores full swing. The delay is 95 to 195 ps and the duty cycle 49.5 to 50.8 % over the three corners from 400 to 600 MHz.
