One-off checks that the eye model's and jitter tolerance's rows fail when their feature breaks.
Each patch is a deliberate test bug. It was applied once to a copy of the tree, and the copy's
bench was run outside CI. None of these patches is a signoff fault, and CI does not run them.
The results are in the datasheet, section "Jitter tolerance".
