outbuf_iq case: q 10 ps late, qb 5 ps early, i duty 0.46
Vdd vdd 0 1.8
Rload vdd 0 1.8k
Vi i 0 pulse(0 1.8 100p 20p 20p 95p 250p)
Vq q 0 pulse(0 1.8 172.5p 20p 20p 95p 250p)
Vib ib 0 pulse(0 1.8 225p 20p 20p 105p 250p)
Vqb qb 0 pulse(0 1.8 282.5p 20p 20p 105p 250p)
Vseq_ok seq_ok 0 1.8
Vseq_dummy seq_dummy 0 0
