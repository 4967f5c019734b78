* ------------------------------------------------------------------------------
* coil.spice             centre-tapped tank coil, pi model
* ------------------------------------------------------------------------------
*
* No EM solver is available, so every value below is an assumption for a
* symmetric octagonal coil in the top thick metal, about 200 um across:
*
*   differential inductance   2.0 nH, halves of 0.625 nH with k = 0.6, aiding
*   differential Q            8 at 2 GHz and 27 C, all of it in the series R
*   series resistance         3.14 Ohm end to end, metal TC 3.2e-3/K from 27 C
*   end capacitance           30 fF from each end to the substrate
*   centre-tap capacitance    20 fF to the substrate
*
* coil_l scales the inductance and coil_r the series resistance. Both are
* global parameters that every corner header sets.

.subckt coil tankp tankn ct sub

* ---- halves ------------------------------------------------------------------
lp      tankp   midp    {0.625n*coil_l}
rp      midp    ct      {1.5708*coil_r}   tc1=3.2e-3
ln      midn    tankn   {0.625n*coil_l}
rn      midn    ct      {1.5708*coil_r}   tc1=3.2e-3
kpn     lp      ln      0.6

* ---- substrate capacitance ---------------------------------------------------
cendp   tankp   sub     30f
cendn   tankn   sub     30f
cct     ct      sub     20f

.ends coil
