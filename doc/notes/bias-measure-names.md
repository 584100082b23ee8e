# bias: a measure named after a node

The first run of bias_op at tt (a scratch copy run with ngspice) failed the vmid preset measure, so t_vmid_ns came out empty.
In a .control block, `meas tran vmid ...` creates a vector called vmid, and every later v(vmid) reads that scalar instead of the node.
The internal measures now carry a prefix (v_vmid, v_vbp, v_vbb), and the figures vmid, vbp and vbb are printed with echo.
The same run showed that meas in .control can't take v(vdd,vref), so the drop is formed first with let.
