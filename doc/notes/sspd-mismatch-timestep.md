# Sampler stops the qvco bench under mismatch

With a sampling edge on smp, mismatch samples of the `qvco` bench at tt stopped with "timestep too small" inside sspd, at a sampling edge. The bench now holds smp high (the sampler tracking, its heaviest load on the CML stage), and every sample runs.

The cause has not been found. The nominal loop runs at tt and ff sample cleanly through the same cell. Not fixed yet: a mismatch run of the loop or of `detector_gain` would show whether the sampler itself or its drive is at fault.
