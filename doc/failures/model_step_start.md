# Model step read from its own start-up

## What was seen

The first run of the model bench at all four corners read a settling error of 4.8 % (11.15 us for the model against 10.64 us for the transistor filter at tt). At the input step the model's vout was still at 1.28 V and not at the low level of 1.0 V.

## Cause

The model starts with both outputs at vcm and takes no initial condition. The transistor step starts at the low level from .ic, so the model was still settling from vcm when its input stepped. The ideal charge model with the array's extra capacitance gave 10.638 us, next to the transistor filter's 10.644 us, which pointed at the model's start and not at its equations.

## Fix

The bench holds the model's input at the low level for 200 clock periods before the step and reads it at the same instants after the step as the transistor filter. The settling error is now 0.004 to 0.049 % and the level error 0.0006 to 0.16 % at the four corners (`signoff sim` of the model bench, OTA core extracted).
