# bias: output mirrors short of the reference

In the first operating points (a scratch .op deck at tt, before bias_op was written) every output sank 12.1 uA while the reference device carried 14.4 uA.
The cascode bias nc sat at 0.82 V, which left the mirror drains at 0.13 V, in triode.
Raising nc to 1.05 V (xnc at w=1 l=8) brought the outputs to 18.9 uA against 19.7 uA, still 4% short, because xn1 was diode-connected at 0.75 V while the output devices saw 0.30 V.
We cascoded the core from the same nc (xk1, xk2), so xn1 sits at the output devices' drain voltage.
The outputs now match xn1 within 0.1% (20.36 uA in bias_op at tt).
