# Output driver nfet outside the kit's model range at ff

A fit of the loop at ff (code 51, vctrl 0.85 V) stopped before its first step with

```
Fatal: u0 at current temperature = -0.00130503 is not positive.
Fatal: Pclm = -0.189316 is not positive.
Fatal error: detected during BSIM4v5.5.0 parameter checking for
    model xtop.xobq.xi3n_n:nshort_model.16
```

and, once the buffer's third inverter had a single finger, the same on the driver nfets (`xi4n_p`, `xi4n_n`, w=5.5 nf=2).

## Cause

At -40 C the ff parameters give one nfet_01v8 bin at l=0.15 a negative mobility. Single-device operating points at ff found it at w=5.4 to 6 with two to four fingers (w=5.5 nf=2, w=6 nf=2, 3 and 4 fail). w=5 nf=2, w=8 nf=2, w=10 nf=4, w=12 nf=4 and every single-finger width from 1.5 to 6 pass.

## Fix

The driver nfets were made one finger of w=5.5, with the junction areas of one finger, and an operating point of the buffer on the bias block at ff then completed. Later sizes of the drivers must keep their fingers out of the failing range.
