# OTA offset budget misses the kit's length and width draws

## What was seen

The sizer's offset model, built from the pair coefficients in the architecture (threshold 9.9 and 6.4 mV·um, current factor 0.71 and 0.57 %·um), predicted 1.35 mV for the resized core at tt. Forty seeds of `signoff sim signoff/biquad.toml ota_offset --corner tt` gave a sigma of 2.12 mV, and 200 seeds of the same deck run one at a time gave 1.97 mV.

## Cause

A linear fit of the 200 offsets against every device's drawn parameters left 0.08 mV unexplained. The kit draws each device's length and width with a fixed 3 nm sigma that does not shrink with area, besides the area-scaled threshold and mobility terms. At the 0.5 um mirror and 0.7 um pair, the threshold falls steeply with length (about 0.35 V/um and 0.17 V/um at the gate). The length draws of the pair, the folding sources and the mirror together gave about 1.2 mV of the total, as much as the threshold terms.

## Fix

The sizer now adds a length term for each matched device, from a fitted slope of Vgs against length taken between neighbouring swept lengths, and a width term from the fitted width exponent of Vgs. Its prediction rose to 1.45 mV. The monomial still underestimates the slope at the shortest nMOS lengths, so 2.0 mV measured against 1.45 mV predicted is listed as the model's known error. The row holds with 0.9 mV to spare.
