# FD core's trunks coupled the two sides where their separator ended early

## What was seen

The first drawing of the fully differential core gave 18.3 fF between foldp and foldn, 11.1 fF between outp and outn and 13.4 fF between low_outp and low_outn in `signoff extract signoff/ota_fd.toml ota_fd`, though no two trunks of opposite sides stood side by side in the channel.

## Cause

The trunks between the two sides' trunks reached only part of their height: vbpc, between foldp and foldn, runs only from the bottom edge to the pMOS cascode row, while the folding nodes' trunks run up through all four rows of folding sources, and ctrl, between outp and outn, ends at the sink row. Above those ends the two sides' trunks faced each other 2.6 um apart. In the input pair rows the Metal3 tracks of foldp and foldn lay side by side as well.

## Fix

Each pair of the two sides' trunks now has a trunk between it that reaches at least as far: vbp, which runs the full height to the folding sources, between foldp and foldn, and vbpc between outp and outn. The input pair's tracks put tail between foldp and foldn, and the cascode rows put the outputs' or the low nodes' tracks side by side rather than the folding nodes'. foldp-foldn fell to 12.4 fF, outp-outn to 5.0 fF and low_outp-low_outn to 11.9 fF; the sink row's two tracks and the folding sources' two tracks still lie side by side, as a row of two devices must have them.
