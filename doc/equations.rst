Design equations
================

``sial_integrator.equations`` holds the hand analysis of the correlator as sympy expressions, each derived in the module from the device and node equations of "Design of a correlator for UWB transceivers". ``make equations`` (``sial-integrator equations --sweep tests/fixtures/inverter_sweep.txt``) prints them as three tables. The figures below are from that command.

Inverter transconductance
-------------------------

Section 3.3.1 models the nfet and pfet of the inverter by the square law in saturation (equation 1.34). Expanding I0 = I1 - I2 about the bias V_C gives a quadratic term (beta_n - beta_p) v_in^2 / 2, which vanishes when the two betas are equal, and a linear term that is the transconductance. At the trip point, where I1 = I2 (equation 1.35), the transconductance is

    gm = sqrt(beta_n beta_p) (V_dd - V_ss - V_TN - |V_TP|)

for any pair of betas. This reduces to equation 1.37, gm = beta (V_dd - |V_TP| - V_ss - V_TN), at equal betas. The trip voltage is the sqrt(beta)-weighted mean of V_ss + V_TN and V_dd - |V_TP|.

Equation 1.40 of section 3.3.2 gives gm = (V_dd - V_in + V_tp) sqrt(beta_n beta_p). Evaluated at the trip point, it is sqrt(beta_n) / (sqrt(beta_n) + sqrt(beta_p)) of the gm above, which is one half at equal betas. It counts the nfet's share of the current change only, so the tool uses the section 3.3.1 form.

Nauta integrator
----------------

Driving the two nodes of the negative-resistance network with +1 and -1 gives the differential conductance g_mb - g_ma (equation 1.41), and driving both with +1 gives g_mb + g_ma (equation 1.42), with b the self-connected inverter and a the cross-coupled one. With X1 of unit size, self-connected inverters of size r and cross-coupled ones k times larger, the differential node conductance is

    G = g_ds1 (1 + r + k r) + g_m1 r (1 - k)

The DC gain is g_m1 / G and the unity-gain frequency g_m1 / (2 pi C). The differential mode is stable for G > 0, that is k below (r gm/gds + r + 1) / (r (gm/gds - 1)), and the gain reaches A for k at or above (A r gm/gds + A r + A - gm/gds) / (A r (gm/gds - 1)).

For the first block of the inverter rail sweep (10/20 um at L = 0.15 um, nine corners), r = 0.5 and 26 dB, the windows are:

=========  ======  ==========  =======
where      gm/gds  k at least  k below
=========  ======  ==========  =======
ff 125 C   7.6     1.4906      1.6061
tt 27 C    11.2    1.2821      1.3922
ss 125 C   15.8    1.1633      1.2703
=========  ======  ==========  =======

The lowest gm/gds needs k of at least 1.4906, while the highest allows k only below 1.2703, so no fixed k serves every corner. The negative conductance is therefore a fixed pair plus a trim, with a step of about 0.055 in k for each gm1/40 of conductance.

Shunt peaking
-------------

Equation 1.15 gives the response gm (R + jwL) / (1 + jwRC - w^2 LC). With x = w R C and L = m R^2 C, the -3 dB edge solves m^2 y^2 + (1 - 2m - 2m^2) y - 1 = 0 for y = x^2, which has one positive root. The tool compares the edge with Table 2-1, read from the reference text, within the table's printed precision of 0.01.

====  ===================  =========  ========  ============
m     response             Table 2-1  computed  verdict
====  ===================  =========  ========  ============
0     no shunt peaking     1.00       1.0000    agrees
0.32  optimum group delay  1.60       1.5677    discrepancy
0.41  maximally flat       1.72       1.7168    agrees
0.71  maximum bandwidth    1.85       1.8478    agrees
====  ===================  =========  ========  ============

The m = 0.32 entry lies 0.032 above the computed edge. Its test stays in the suite as an expected failure. The kit has no inductor model, so the correlator uses no shunt peaking.
