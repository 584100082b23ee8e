# refpath: measures printed twice

A deck holding `.tran` and a `.control` block with `run` makes ngspice evaluate every `.meas` twice in batch mode.
The second pass reports each `param` measure as failed, and signoff drops any figure whose measure failed once.
A scratch run of refpath_edges at tt showed it, with every figure in ns, ps and mA reported as failed on the second pass.
The `.control` block now holds only `set num_threads=1`, and batch mode runs the `.tran` line once.
