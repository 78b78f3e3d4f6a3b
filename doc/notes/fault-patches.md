# Planted fault patches

The wlen_without_delay patch carried `index 0000000..0000000` in its git
header. GNU patch reads the all-zero old blob as a file to be created, so
`signoff run` reported "1 out of 1 hunk ignored" and the fault errored
instead of being caught (`signoff run signoff/glowread.toml`, commit e90a83b).
Each patch is now made with `git diff` on a clean copy of the present files,
and both `git apply --check` and `patch --dry-run -p1` accept all three. In
the CI run of commit 797c464, wlen_without_delay is caught by bias_startup
(-314 ps at fs_hot) and ramp_cap_drawn_large, now 2.6u against 1.3u, by
slice_split_typical (155.89 mV at tt).
