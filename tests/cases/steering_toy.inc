* Stand-in for the compensation block in the steering bench's tests: V_EB3 falls 2 mV/K from 0.80 V at
* -40 C, so it meets VE (0.70 V) at 10 C and VC (0.50 V) at 110 C; R5's top sits 5 mV above VREF1, and
* the outputs source 100 nA and 200 nA at every temperature
.subckt comp VREF1 EN I1 I2 G7F VDD VSS
Be3 e3 VSS V = 0.8 - 2e-3 * (temper + 40)
Vve ve VSS 0.7
Vvc vc VSS 0.5
Bs5 s5 VSS V = v(VREF1) + 5e-3
Rs5 s5 e3 299.18k
Ihot VSS I1 100n
Icold VSS I2 200n
Rg7 G7F VSS 1meg
.ends comp
