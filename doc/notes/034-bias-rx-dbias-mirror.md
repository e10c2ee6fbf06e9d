# 034 dbias mirror delivered 9.5 uA instead of 10 uA

Symptom: bench/bias_rx.sp: the diode nmos_lvt nfin=2 at dbias carried 9.48 uA (dbias 3.6 mV below an ideal
10 uA reference diode) with a 2-stack pmos_lvt 2-fin mirror.

Cause: ASAP7 devices have little output resistance. The PMOS diode sat at |Vgs| 0.44 V, so the NMOS sink
(drain at pd = 0.26 V) and the PMOS output (Vsd 0.36 V) both ran at other Vds than their references
(0.40 V and 0.44 V).

Fix: the PMOS mirror as 2-stacks of pmos_slvt 3 fins: pd comes to 0.36 V, close to both the iin diode's
0.40 V and dbias' 0.34 V. 9.79 uA with slvt 2 fins, 10.006 uA with slvt 3 fins (dbias_err_mv = 0.04).
