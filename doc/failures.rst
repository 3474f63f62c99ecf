Design failures
===============

Each failure below was met while the first transistor-level cut was
brought up at the five corners. The cause and the fix are given, and
the fix is in the circuit as it stands.

Model bin with a negative Dsub
------------------------------

nfet_01v8 at exactly 1 um long with 1.5 um or 2 um fingers falls in
the kit's bin 21, whose Dsub is negative, and ngspice stops with a
fatal parameter check. M9, M12 and MB4 are 1.2 um long, which lands in
the next bin.

Peaking of 3 dB at typical
--------------------------

The first cut had Cc = 1 pF and M6 at 200/3 um from the method's
equations. The closed loop peaked by 3 dB at typical. The capacitance
at X is more than Cgs6 (the drains of M4, M8 and M9, and Cgd6 with the
second-stage gain across it), so the real wT6 was lower than the
design value and Q was near 1.3. We raised Cc and shortened M6, so that
gm6 over the total capacitance at X, not Cgg6 alone, gives Q near 0.7.

Poles at the inverting input and in the mirror
----------------------------------------------

To raise A0, the pair was lengthened to 40/2 um and the mirror to
24/6 um. Peaking rose to 3.3 dB. The pair's gate capacitance with
R1 || R2 (13 kohm) put a pole near 24 MHz in the feedback path, and the
mirror's gate capacitance put its pole near 6 MHz (both estimated by
hand from the operating point). The pair went back
to 30/1.5 um and the mirror to 20/1.5 um (mirror pole near 50 MHz), and
the gain was taken from M8 instead (see below).

Gain of -1.94 at ff and 105 C
-----------------------------

X sits at VDD - VSG6, and M6 is wide, so at ff and 105 C VSG6 is only
0.36 to 0.40 V. M4 (10/1.5 um) and M8 (12/4 um, VDS sat 0.49 V) were
in triode there, the first-stage gain fell to about 20 and the
closed-loop gain to -1.94. M4 became 20/1.5 um and M8 and M11 192/6 um,
with the bias diode MB2 and the VCB source MB3 at the same density. The
worst gain sample is now -1.984 at ff_hot. Because M8 carries three
times the current of M2, its gds counts three times at X, so M8 is the
longest device in the signal path.

Supply rejection of 19 dB at ss and 105 C
-----------------------------------------

The common-gate bias put Y near 0.63 V at ss and 105 C, so VCB was near
1.49 V and MB3 had 0.13 V across it. MB3 was in triode, VCB followed VDD
with a gain of 0.7, and the ripple reached the output through Y and Cc.
MB5 was widened from 1/5 um to 2/5 um, which puts Y near 0.44 V at that
corner and gives MB3 0.33 V. Supply rejection rose to 30.2 dB at 1.4 V
out and 38 dB at 0.9 V.

Supply rejection at 1.4 V out against gain at ff and 105 C
----------------------------------------------------------

At ss, 1.62 V and 105 C with 1.4 V out, M6 has 0.22 V across it and
carries 72.5 uA, so it sits at the edge of saturation and its gds sets
the supply rejection (30 to 31 dB). A shorter M6 (250/1.5 or 200/1 um)
raised it to 34 to 36 dB, but lowered VSG6 and raised gds6 at ff and
105 C, where the gain samples fell to -1.966 and -1.980. A wider M6
with more current (400/2 um at 100 uA) gave a better gain but 28 dB of
supply rejection. M6 stays at 250/2 um, with 31.3 dB against the 30 dB
limit and -1.984 against -1.98. Both margins are thin, and both rows
are met.

Sample switch near cut-off at ss and -40 C
------------------------------------------

In the function bench, a transmission gate with its bodies on the rails
left the sample 82 mV short at ss, 1.62 V and -40 C, because body effect
almost cut off both devices near 0.9 V. A wider gate injected 10 to
25 mV of charge. The track gate now has its bodies on the driver side,
with the NMOS in a deep n-well, and the error at that corner is 0.8 mV.
This is a fixture change, not a change to the IP.
