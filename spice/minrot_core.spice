* ------------------------------------------------------------------------------
* minrot_core.spice      analog loop of minrot, leaf cells and coil
* ------------------------------------------------------------------------------

.subckt minrot_core ref clk_out enable watch preset code0 code1 code2 code3 code4
+ phase band0 band1 band2 icp_scale0 icp_scale1 icp_scale2 preset_sel0 preset_sel1
+ preset_sel2 pair_error phi0 phi180 ref_r vdd vss

* ---- reference path ------------------------------------------------------------
xrefbuf  ref ref_p ref_q ref_r vdd vss                                refbuf
* estimated wire loads, 60 um of met2 to each PFD and to retime
cwrefp   ref_p  vss  9f
cwrefq   ref_q  vss  9f
cwrefr   ref_r  vss  9f

* ---- phase detectors and controller --------------------------------------------
xpfdp    ref_p phi0   arm upp upbp dnp dnbp vdd vss                    pfd
xpfdq    ref_q phi180 arm upq upbq dnq dnbq vdd vss                    pfd
xpfdc    phi0 phi180 div2q coarse enable watch upp dnp upq dnq arm strobe pair_error
+        vdd vss                                                       pfdc
* estimated wire loads, 60 um of met2 from the PFDC to both PFDs and to retime
cwarm    arm    vss  9f
cwstrobe strobe vss  9f
* estimated wire loads, 40 um of met2 from each PFD to the pump drivers
cwupp    upp    vss  6f
cwupbp   upbp   vss  6f
cwdnp    dnp    vss  6f
cwdnbp   dnbp   vss  6f
cwupq    upq    vss  6f
cwupbq   upbq   vss  6f
cwdnq    dnq    vss  6f
cwdnbq   dnbq   vss  6f

* ---- code path -----------------------------------------------------------------
xretime  code0 code1 code2 code3 code4 ref_r phase strobe q0 q1 q2 q3 coarse
+        vdd vss                                                       retime
xdecode  q0 q1 q2 q3 coarse strobe sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+        sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd vss              decode
* estimated wire load, 20 um of met2 from retime's strobe pin on to decode
cwstrobed strobe vss 3f

* ---- pumps, bias and filter ----------------------------------------------------
xpumpdrv upp upbp dnp dnbp upq upbq dnq dnbq gupp gupbp gdnp gdnbp gupq gupbq
+        gdnq gdnbq vdd vss                                            pumpdrv
* estimated wire loads, the switch gates from the drivers into the drawn pump
cwgupp   gupp   vss  10f
cwgupbp  gupbp  vss  10f
cwgdnp   gdnp   vss  10f
cwgdnbp  gdnbp  vss  10f
cwgupq   gupq   vss  10f
cwgupbq  gupbq  vss  10f
cwgdnq   gdnq   vss  10f
cwgdnbq  gdnbq  vss  10f
xpump    gupp gupbp gdnp gdnbp gupq gupbq gdnq gdnbq sel0 sel1 sel2 sel3 sel4
+        sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 cp vrep
+        ibp ibn vcasp vcasn repmid vdd vss                            pump
xbias    icp_scale0 icp_scale1 icp_scale2 ibias ibp ibn vrep cp vmid
+        preset_sel0 preset_sel1 preset_sel2 repmid vcasp vcasn vdd vss bias
xlpf     cp vctrl vmid preset vdd vss                                  lpf

* ---- oscillator -----------------------------------------------------------------
xvco     tankp tankn vctrl band0 band1 band2 ibias vdd vss            vco
xcoil    tankp tankn vdd vss                                           coil
* estimated wire loads, 30 um of thick metal from tank to coil
cwtankp  tankp  vss  4f
cwtankn  tankn  vss  4f

* ---- clock path and divider -------------------------------------------------------
xcml     tankp tankn cmos vdd vss                                      cml2cmos
xclkbuf  cmos clk_out div vdd vss                                      clkbuf
xdiv2    div div2q div2qb vdd vss                                      div2
xdiv4    div2q phi0 phi180 vdd vss                                     div4
* qb carries the same estimated load as q, so the divide-by-2 stays symmetric
cwdiv2q  div2q  vss  8f
cwdiv2qb div2qb vss  14f
* estimated wire loads, 80 um of met2 from div4 to both PFDs and the PFDC
cwphi0   phi0   vss  12f
cwphi180 phi180 vss  12f

.ends minrot_core
