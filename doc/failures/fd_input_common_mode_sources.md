# Input common-mode sources moved ota_fd_ac's figures at 0 V

## What was seen

The first form of ota_fd_ac's input_cm parameter put a source of -input_cm between each feedback shift and its OTA input. With input_cm at its default of 0 V, `signoff sim signoff/biquad_fd.toml ota_fd_ac --corner tt,ss_hot --schematic` no longer matched the former deck byte for byte: the loop records moved in their tenth digit, swing_gain_db read 70.6321 dB against 70.6322 dB at tt, output_cm_mv -2.4796 mV against -2.4797 mV at ss_hot, and the end of the swing named as the lowest changed. The FD sizer calibrates on these figures, and its sizes file must rebuild equal in CI.

## Cause

Two more voltage sources are two more equations, so the solver's pivots and rounding change even where the sources are 0 V.

## Fix

The existing feedback shifts carry the level instead: each is -input_cm for the sweep, and the ends of the swing add 0.6 V in antiphase to the level that the control section reads back from the source. The circuit is the former one, and with input_cm at 0 V every record equals the former deck's byte for byte at tt and ss_hot. settle_fd takes input_cm inside its input sources' levels, which adds no element either.
