# A layout script that stopped left Magic's exit status at 0

## What was seen

While the fully differential core's layout script was written, one run stopped on a Tcl error, and Magic (started as the Makefile starts it) still exited with status 0. The single-ended script left its last GDS in place in the same way, so `make layout` would have gone on and the sign-off would have judged the layout of an earlier run.

## Cause

Magic reports an error in a script given on its command line ("Error parsing ...") and then ends normally. Only Tcl's `exit` sets its exit status.

## Fix

Both layout scripts stop through a `stop` procedure in layout/draw.tcl, which prints the message and exits with status 1, and both delete their last GDS before they draw, so that any run that stops leaves no layout behind. A copy of layout/ota_fd.tcl with array a's columns chosen off balance stopped at the centroid check with status 1 and no GDS.
