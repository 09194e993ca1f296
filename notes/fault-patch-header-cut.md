# The follower fault's patch stopped applying

Symptom: in the clean-clone CI run of commit da3b710 the fault check of
signoff/bierot.toml stopped with "patch exited with 1: 1 out of 1 hunk
FAILED" on tests/faults/follower_diode_one_finger.patch, so the check could
not run and the sign-off failed.

Cause: circuits/follower.spice lost its header of pins and figures (cut to its
title, the reasons moved beside the devices), which moved the reference
diode's line and changed the lines around it. The patch's context no longer
matched.

Fix: the patch was made again against the cut file, with the same one-line
change (the reference diode as one 5 um / 2 um finger), and every patch in
tests/faults/ was checked with `patch -p1 --dry-run`. A change to a file that
a planted fault patches must be followed by that check.
