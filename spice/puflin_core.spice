* ----------------------------------------------------------------------------
* puflin_core.spice : analog core of the three-range DAC
* ----------------------------------------------------------------------------

.subckt puflin_core vdda vddd vss iref out clk en_mid en_low d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_t15 d_t16 d_t17 d_t18 d_t19 d_t20 d_t21 d_t22 d_t23 d_t24 d_t25 d_t26 d_t27 d_t28 d_t29 d_t30 d_t31 d_b2 d_b1 d_b0

* range latches
* The registered enables change on the rising edge. The latches move the
* mirror on the update edge, together with the switches, and not 50 ns
* before the last level of the old range is used. The mirror takes their
* inverted outputs, which are low while a group is enabled.
xlatch_mid en_mid clk mid_l mid_n vddd vss clocked_latch
xlatch_low en_low clk low_l low_n vddd vss clocked_latch

* reference and bias
* The bench draws iref out of the diode node, which is vbp.
xref  vdda vss iref vbc mid_n low_n sw_mid sw_low ref_mirror
xbias vdda vss iref vbc vsh sw_mid sw_low bias_gen

* current cells
xarray vdda iref vbc out dump go_t1 go_t2 go_t3 go_t4 go_t5 go_t6 go_t7 go_t8 go_t9 go_t10 go_t11 go_t12 go_t13 go_t14 go_t15 go_t16 go_t17 go_t18 go_t19 go_t20 go_t21 go_t22 go_t23 go_t24 go_t25 go_t26 go_t27 go_t28 go_t29 go_t30 go_t31 go_b2 go_b1 go_b0 gd_t1 gd_t2 gd_t3 gd_t4 gd_t5 gd_t6 gd_t7 gd_t8 gd_t9 gd_t10 gd_t11 gd_t12 gd_t13 gd_t14 gd_t15 gd_t16 gd_t17 gd_t18 gd_t19 gd_t20 gd_t21 gd_t22 gd_t23 gd_t24 gd_t25 gd_t26 gd_t27 gd_t28 gd_t29 gd_t30 gd_t31 gd_b2 gd_b1 gd_b0 cell_array

* switch drivers
xdrv_t1   d_t1   clk go_t1   gd_t1   vddd vsh vss switch_driver
xdrv_t2   d_t2   clk go_t2   gd_t2   vddd vsh vss switch_driver
xdrv_t3   d_t3   clk go_t3   gd_t3   vddd vsh vss switch_driver
xdrv_t4   d_t4   clk go_t4   gd_t4   vddd vsh vss switch_driver
xdrv_t5   d_t5   clk go_t5   gd_t5   vddd vsh vss switch_driver
xdrv_t6   d_t6   clk go_t6   gd_t6   vddd vsh vss switch_driver
xdrv_t7   d_t7   clk go_t7   gd_t7   vddd vsh vss switch_driver
xdrv_t8   d_t8   clk go_t8   gd_t8   vddd vsh vss switch_driver
xdrv_t9   d_t9   clk go_t9   gd_t9   vddd vsh vss switch_driver
xdrv_t10  d_t10  clk go_t10  gd_t10  vddd vsh vss switch_driver
xdrv_t11  d_t11  clk go_t11  gd_t11  vddd vsh vss switch_driver
xdrv_t12  d_t12  clk go_t12  gd_t12  vddd vsh vss switch_driver
xdrv_t13  d_t13  clk go_t13  gd_t13  vddd vsh vss switch_driver
xdrv_t14  d_t14  clk go_t14  gd_t14  vddd vsh vss switch_driver
xdrv_t15  d_t15  clk go_t15  gd_t15  vddd vsh vss switch_driver
xdrv_t16  d_t16  clk go_t16  gd_t16  vddd vsh vss switch_driver
xdrv_t17  d_t17  clk go_t17  gd_t17  vddd vsh vss switch_driver
xdrv_t18  d_t18  clk go_t18  gd_t18  vddd vsh vss switch_driver
xdrv_t19  d_t19  clk go_t19  gd_t19  vddd vsh vss switch_driver
xdrv_t20  d_t20  clk go_t20  gd_t20  vddd vsh vss switch_driver
xdrv_t21  d_t21  clk go_t21  gd_t21  vddd vsh vss switch_driver
xdrv_t22  d_t22  clk go_t22  gd_t22  vddd vsh vss switch_driver
xdrv_t23  d_t23  clk go_t23  gd_t23  vddd vsh vss switch_driver
xdrv_t24  d_t24  clk go_t24  gd_t24  vddd vsh vss switch_driver
xdrv_t25  d_t25  clk go_t25  gd_t25  vddd vsh vss switch_driver
xdrv_t26  d_t26  clk go_t26  gd_t26  vddd vsh vss switch_driver
xdrv_t27  d_t27  clk go_t27  gd_t27  vddd vsh vss switch_driver
xdrv_t28  d_t28  clk go_t28  gd_t28  vddd vsh vss switch_driver
xdrv_t29  d_t29  clk go_t29  gd_t29  vddd vsh vss switch_driver
xdrv_t30  d_t30  clk go_t30  gd_t30  vddd vsh vss switch_driver
xdrv_t31  d_t31  clk go_t31  gd_t31  vddd vsh vss switch_driver
xdrv_b2   d_b2   clk go_b2   gd_b2   vddd vsh vss switch_driver
xdrv_b1   d_b1   clk go_b1   gd_b1   vddd vsh vss switch_driver
xdrv_b0   d_b0   clk go_b0   gd_b0   vddd vsh vss switch_driver

* load
xload out dump vss load

* supply decoupling
* The decoder and 34 latches switch on every clock edge, so vddd needs local
* charge. Without it a 1 Ohm feed rings on each edge.
xdecap_vddd vddd vss cap_cmim w=30u l=30u
xdecap_vdda vdda vss cap_cmim w=30u l=30u

* wire-load estimates
* Lengths follow the drawn unit array (135 um by 153 um), the drawn steering
* row (119 um by 27 um) below it, the 34 drawn drivers (12.4 um by 6.8 um,
* which may not abut) in rows below that, and the mirror and bias generator
* at the left edge. Metal2 and Metal3 at 1 um
* width take about 90 aF/um to ground in the kit's Magic extraction rules.
* The wiring inside the drawn blocks is in their extractions, and only the
* wires between blocks are estimated here.
xwire_out  out  vss  cparasitic c=8f     $ 2 um Metal3, 60 um from the steering row to the load
xwire_dump dump vss  cparasitic c=8f     $ the same on the dump side
xwire_vbc  vbc  vss  cparasitic c=14f    $ 150 um from the bias generator round the array
xwire_vsh  vsh  vss  cparasitic c=30f    $ 160 um between the drivers and 150 um round the array
xwire_clk  clk  vss  cparasitic c=25f    $ 160 um between the latches and 100 um to the decoder
* driver outputs, 40 um from each driver to its cell
xwire_go_t1   go_t1   vss cparasitic c=4f
xwire_gd_t1   gd_t1   vss cparasitic c=4f
xwire_go_t2   go_t2   vss cparasitic c=4f
xwire_gd_t2   gd_t2   vss cparasitic c=4f
xwire_go_t3   go_t3   vss cparasitic c=4f
xwire_gd_t3   gd_t3   vss cparasitic c=4f
xwire_go_t4   go_t4   vss cparasitic c=4f
xwire_gd_t4   gd_t4   vss cparasitic c=4f
xwire_go_t5   go_t5   vss cparasitic c=4f
xwire_gd_t5   gd_t5   vss cparasitic c=4f
xwire_go_t6   go_t6   vss cparasitic c=4f
xwire_gd_t6   gd_t6   vss cparasitic c=4f
xwire_go_t7   go_t7   vss cparasitic c=4f
xwire_gd_t7   gd_t7   vss cparasitic c=4f
xwire_go_t8   go_t8   vss cparasitic c=4f
xwire_gd_t8   gd_t8   vss cparasitic c=4f
xwire_go_t9   go_t9   vss cparasitic c=4f
xwire_gd_t9   gd_t9   vss cparasitic c=4f
xwire_go_t10  go_t10  vss cparasitic c=4f
xwire_gd_t10  gd_t10  vss cparasitic c=4f
xwire_go_t11  go_t11  vss cparasitic c=4f
xwire_gd_t11  gd_t11  vss cparasitic c=4f
xwire_go_t12  go_t12  vss cparasitic c=4f
xwire_gd_t12  gd_t12  vss cparasitic c=4f
xwire_go_t13  go_t13  vss cparasitic c=4f
xwire_gd_t13  gd_t13  vss cparasitic c=4f
xwire_go_t14  go_t14  vss cparasitic c=4f
xwire_gd_t14  gd_t14  vss cparasitic c=4f
xwire_go_t15  go_t15  vss cparasitic c=4f
xwire_gd_t15  gd_t15  vss cparasitic c=4f
xwire_go_t16  go_t16  vss cparasitic c=4f
xwire_gd_t16  gd_t16  vss cparasitic c=4f
xwire_go_t17  go_t17  vss cparasitic c=4f
xwire_gd_t17  gd_t17  vss cparasitic c=4f
xwire_go_t18  go_t18  vss cparasitic c=4f
xwire_gd_t18  gd_t18  vss cparasitic c=4f
xwire_go_t19  go_t19  vss cparasitic c=4f
xwire_gd_t19  gd_t19  vss cparasitic c=4f
xwire_go_t20  go_t20  vss cparasitic c=4f
xwire_gd_t20  gd_t20  vss cparasitic c=4f
xwire_go_t21  go_t21  vss cparasitic c=4f
xwire_gd_t21  gd_t21  vss cparasitic c=4f
xwire_go_t22  go_t22  vss cparasitic c=4f
xwire_gd_t22  gd_t22  vss cparasitic c=4f
xwire_go_t23  go_t23  vss cparasitic c=4f
xwire_gd_t23  gd_t23  vss cparasitic c=4f
xwire_go_t24  go_t24  vss cparasitic c=4f
xwire_gd_t24  gd_t24  vss cparasitic c=4f
xwire_go_t25  go_t25  vss cparasitic c=4f
xwire_gd_t25  gd_t25  vss cparasitic c=4f
xwire_go_t26  go_t26  vss cparasitic c=4f
xwire_gd_t26  gd_t26  vss cparasitic c=4f
xwire_go_t27  go_t27  vss cparasitic c=4f
xwire_gd_t27  gd_t27  vss cparasitic c=4f
xwire_go_t28  go_t28  vss cparasitic c=4f
xwire_gd_t28  gd_t28  vss cparasitic c=4f
xwire_go_t29  go_t29  vss cparasitic c=4f
xwire_gd_t29  gd_t29  vss cparasitic c=4f
xwire_go_t30  go_t30  vss cparasitic c=4f
xwire_gd_t30  gd_t30  vss cparasitic c=4f
xwire_go_t31  go_t31  vss cparasitic c=4f
xwire_gd_t31  gd_t31  vss cparasitic c=4f
xwire_go_b2   go_b2   vss cparasitic c=4f
xwire_gd_b2   gd_b2   vss cparasitic c=4f
xwire_go_b1   go_b1   vss cparasitic c=4f
xwire_gd_b1   gd_b1   vss cparasitic c=4f
xwire_go_b0   go_b0   vss cparasitic c=4f
xwire_gd_b0   gd_b0   vss cparasitic c=4f

.ends puflin_core
