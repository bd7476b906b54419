One-off checks that the project's model and measurement rows fail when their feature breaks.
Each patch is a deliberate test bug. It was applied once to a copy of the tree, and the copy's
bench was run outside CI. None of these patches is a signoff fault, and CI does not run them.
The results are in the datasheet, sections "Jitter tolerance" (model_eye, jtol_hf, rj_stated,
ber_bits) and "The lock point and the ring's jitter" (sample_offset's decision instant, the
measured ring jitter of rj_stated).
