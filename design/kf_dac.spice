* ---------------------------------------------------------------------------
* kf_dac.spice  6-bit PTAT bias DAC and bias lines
* ---------------------------------------------------------------------------

.subckt kf_dac vdd vss en init cal_en reg_en iptat c5 c4 c3 c2 c1 c0 pb nb icmp

* ---------------------------------------------------------------------------
* Reference and unit cells
* ---------------------------------------------------------------------------
* One cell carries 4 units (iptat/24, so a unit is iptat/96). The 1 and 2 unit legs are single
* cells of 19 and 9.5 um length. Stacks of 4 and 2 cells came out 36 % heavy
* from drain-induced barrier lowering, and the long cells land within 1 %.

* reference diode, 24 cells
xref00           iptat            iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ 10 um^2 cell, small so the iptat line recovers fast
xref01           iptat            iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xref02           iptat            iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xref03           iptat            iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xref04           iptat            iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xref05           iptat            iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xref06           iptat            iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xref07           iptat            iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xref08           iptat            iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xref09           iptat            iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xref10           iptat            iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xref11           iptat            iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xref12           iptat            iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xref13           iptat            iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xref14           iptat            iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xref15           iptat            iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xref16           iptat            iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xref17           iptat            iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xref18           iptat            iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xref19           iptat            iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xref20           iptat            iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xref21           iptat            iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xref22           iptat            iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xref23           iptat            iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell

* ---------------------------------------------------------------------------
* Binary legs and fixed segment
* ---------------------------------------------------------------------------
* Every coded leg is steered between the sum and ground while cal_en is
* high, so its cells stay saturated and a code step does not kick the iptat
* line. Once cal_en falls the code is final, and the dump switches open so
* that the unused legs draw no current. Their drains then rise to vdd and
* kick the iptat line, which is why they open with cal_en, three cycles
* before done, and not with reg_en.

* leg c0, 1 unit
xuc0_00          leg_c0           iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=19   as=0.58   ad=0.58   ps=4.58   pd=4.58   $ quarter cell by length
xon_c0           sum              on_c0        leg_c0           vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ steering switch, small drain charge
xoff_c0          vss              off_c0       leg_c0           vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ dump switch keeps the cell saturated

* leg c1, 2 units
xuc1_00          leg_c1           iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=9.5  as=0.58   ad=0.58   ps=4.58   pd=4.58   $ half cell by length
xon_c1           sum              on_c1        leg_c1           vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ steering switch, small drain charge
xoff_c1          vss              off_c1       leg_c1           vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ dump switch keeps the cell saturated

* leg c2, 4 units
xuc2_00          leg_c2           iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xon_c2           sum              on_c2        leg_c2           vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ steering switch, small drain charge
xoff_c2          vss              off_c2       leg_c2           vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ dump switch keeps the cell saturated

* leg c3, 8 units
xuc3_00          leg_c3           iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xuc3_01          leg_c3           iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xon_c3           sum              on_c3        leg_c3           vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ steering switch, small drain charge
xoff_c3          vss              off_c3       leg_c3           vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ dump switch keeps the cell saturated

* leg c4, 16 units
xuc4_00          leg_c4           iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xuc4_01          leg_c4           iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xuc4_02          leg_c4           iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xuc4_03          leg_c4           iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xon_c4           sum              on_c4        leg_c4           vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ steering switch, small drain charge
xoff_c4          vss              off_c4       leg_c4           vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ dump switch keeps the cell saturated

* leg c5, 32 units
xuc5_00          leg_c5           iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xuc5_01          leg_c5           iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xuc5_02          leg_c5           iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xuc5_03          leg_c5           iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xuc5_04          leg_c5           iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xuc5_05          leg_c5           iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xuc5_06          leg_c5           iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xuc5_07          leg_c5           iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xon_c5           sum              on_c5        leg_c5           vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ steering switch, small drain charge
xoff_c5          vss              off_c5       leg_c5           vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ dump switch keeps the cell saturated

* leg f60, 60 units
xuf60_00         leg_f60          iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xuf60_01         leg_f60          iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xuf60_02         leg_f60          iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xuf60_03         leg_f60          iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xuf60_04         leg_f60          iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xuf60_05         leg_f60          iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xuf60_06         leg_f60          iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xuf60_07         leg_f60          iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xuf60_08         leg_f60          iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xuf60_09         leg_f60          iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xuf60_10         leg_f60          iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xuf60_11         leg_f60          iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xuf60_12         leg_f60          iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xuf60_13         leg_f60          iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xuf60_14         leg_f60          iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=5    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ cell
xon_f60          sum              en_b         leg_f60          vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ steering switch, small drain charge

* leg f2, 2 units
xuf2_00          leg_f2           iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=9.5  as=0.58   ad=0.58   ps=4.58   pd=4.58   $ half cell by length
xon_f2           sum              en_b         leg_f2           vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ steering switch, small drain charge

* leg f1, 1 unit
xuf1_00          leg_f1           iptat        vdd              vdd  sky130_fd_pr__pfet_01v8      w=2     l=19   as=0.58   ad=0.58   ps=4.58   pd=4.58   $ quarter cell by length
xon_f1           sum              en_b         leg_f1           vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ steering switch, small drain charge

* ---------------------------------------------------------------------------
* Code and enable logic
* ---------------------------------------------------------------------------

* enable and boost
xinv_en_p        en_b             en           vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xinv_en_n        en_b             en           vss              vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xinv_reg_p       reg_off          reg_en       vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xinv_reg_n       reg_off          reg_en       vss              vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_boost_pa   boost_b          init         vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_boost_pb   boost_b          en           vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_boost_na   boost_b          init         nand_boost_mid   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_boost_nb   nand_boost_mid   en           vss              vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xinv_boost_p     boost            boost_b      vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xinv_boost_n     boost            boost_b      vss              vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage

* bit c0
xinv_c0_p        c0_b             c0           vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xinv_c0_n        c0_b             c0           vss              vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_on_c0_pa   on_c0            c0           vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_on_c0_pb   on_c0            en           vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_on_c0_na   on_c0            c0           nand_on_c0_mid   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_on_c0_nb   nand_on_c0_mid   en           vss              vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_off_c0_pa  off_c0           c0_b         vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_off_c0_pb  off_c0           cal_en       vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_off_c0_na  off_c0           c0_b         nand_off_c0_mid  vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_off_c0_nb  nand_off_c0_mid  cal_en       vss              vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage

* bit c1
xinv_c1_p        c1_b             c1           vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xinv_c1_n        c1_b             c1           vss              vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_on_c1_pa   on_c1            c1           vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_on_c1_pb   on_c1            en           vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_on_c1_na   on_c1            c1           nand_on_c1_mid   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_on_c1_nb   nand_on_c1_mid   en           vss              vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_off_c1_pa  off_c1           c1_b         vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_off_c1_pb  off_c1           cal_en       vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_off_c1_na  off_c1           c1_b         nand_off_c1_mid  vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_off_c1_nb  nand_off_c1_mid  cal_en       vss              vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage

* bit c2
xinv_c2_p        c2_b             c2           vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xinv_c2_n        c2_b             c2           vss              vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_on_c2_pa   on_c2            c2           vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_on_c2_pb   on_c2            en           vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_on_c2_na   on_c2            c2           nand_on_c2_mid   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_on_c2_nb   nand_on_c2_mid   en           vss              vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_off_c2_pa  off_c2           c2_b         vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_off_c2_pb  off_c2           cal_en       vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_off_c2_na  off_c2           c2_b         nand_off_c2_mid  vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_off_c2_nb  nand_off_c2_mid  cal_en       vss              vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage

* bit c3
xinv_c3_p        c3_b             c3           vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xinv_c3_n        c3_b             c3           vss              vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_on_c3_pa   on_c3            c3           vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_on_c3_pb   on_c3            en           vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_on_c3_na   on_c3            c3           nand_on_c3_mid   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_on_c3_nb   nand_on_c3_mid   en           vss              vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_off_c3_pa  off_c3           c3_b         vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_off_c3_pb  off_c3           cal_en       vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_off_c3_na  off_c3           c3_b         nand_off_c3_mid  vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_off_c3_nb  nand_off_c3_mid  cal_en       vss              vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage

* bit c4
xinv_c4_p        c4_b             c4           vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xinv_c4_n        c4_b             c4           vss              vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_on_c4_pa   on_c4            c4           vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_on_c4_pb   on_c4            en           vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_on_c4_na   on_c4            c4           nand_on_c4_mid   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_on_c4_nb   nand_on_c4_mid   en           vss              vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_off_c4_pa  off_c4           c4_b         vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_off_c4_pb  off_c4           cal_en       vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_off_c4_na  off_c4           c4_b         nand_off_c4_mid  vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_off_c4_nb  nand_off_c4_mid  cal_en       vss              vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage

* bit c5
xinv_c5_p        c5_b             c5           vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xinv_c5_n        c5_b             c5           vss              vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_on_c5_pa   on_c5            c5           vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_on_c5_pb   on_c5            en           vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_on_c5_na   on_c5            c5           nand_on_c5_mid   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_on_c5_nb   nand_on_c5_mid   en           vss              vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_off_c5_pa  off_c5           c5_b         vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_off_c5_pb  off_c5           cal_en       vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_off_c5_na  off_c5           c5_b         nand_off_c5_mid  vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage
xnand_off_c5_nb  nand_off_c5_mid  cal_en       vss              vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ logic, long gate for low leakage

* ---------------------------------------------------------------------------
* Sum diode and outputs
* ---------------------------------------------------------------------------
xsum             sum              sum          vss              vss  sky130_fd_pr__nfet_01v8      w=2     l=8    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ nb consumer geometry, light node for fast code steps
xsum_off         sum              en_b         vss              vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ clear when en is low
xcmp             icmp             sum          vss              vss  sky130_fd_pr__nfet_01v8      w=2     l=8    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ copy of sum diode
xpb_feed         pb_drain         sum          vss              vss  sky130_fd_pr__nfet_01v8      w=2     l=8    as=0.58   ad=0.58   ps=4.58   pd=4.58   $ copy of sum diode

* ---------------------------------------------------------------------------
* Line pb
* ---------------------------------------------------------------------------
* While reg_en is high the pb diode is opened and an amplifier drives pb from
* the diode's drain. The diode still carries exactly the sum current at the
* same drain voltage, so the level is that of the plain diode, but the line
* settles within a reset. Copies of the diode would leave their own mismatch
* on the line when released. At the hand-over the amplifier's inputs, output
* and tail gate are switched off, because the gate charge of its pair and
* tail would otherwise kick pb and the sum by 20 to 90 mV.
xpb              pb_drain         pb           vdd              vdd  sky130_fd_pr__pfet_01v8      w=16    l=4    as=4.64   ad=4.64   ps=32.6   pd=32.6   $ consumer geometry
xpb_close_n      pb_drain         reg_off      pb               vss  sky130_fd_pr__nfet_01v8      w=1     l=0.5  as=0.29   ad=0.29   ps=2.58   pd=2.58   $ diode switch, closed after calibration
xpb_close_p      pb_drain         reg_en       pb               vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.5  as=0.29   ad=0.29   ps=2.58   pd=2.58   $ diode switch, closed after calibration
xpb_comp         pb_drain         vdd                                sky130_fd_pr__cap_mim_m3_1   w=18    l=18                                           $ 0.65 pF, diode pole below the amplifier's crossover, 65 degrees
xpb_off          pb               en           vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ park at vdd when en is low

* pb amplifier, unity gain from pb_drain to pb
* The lvt nfet pair keeps its tail in saturation with pb at 0.6 V (ss_cold).
* Its tail follows the sum current, so the amplifier's bandwidth keeps its
* ratio to the diode's over the whole code range.
xamp_tail        amp_tail         amp_bias     vss              vss  sky130_fd_pr__nfet_01v8      w=50    l=1    as=14.5   ad=14.5   ps=101    pd=101    $ about 200 sum currents, short for a light sum node
xamp_bias_n      amp_bias         reg_en       sum              vss  sky130_fd_pr__nfet_01v8      w=1     l=0.5  as=0.29   ad=0.29   ps=2.58   pd=2.58   $ transmission gate, switches the tail at its gate
xamp_bias_p      amp_bias         reg_off      sum              vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.5  as=0.29   ad=0.29   ps=2.58   pd=2.58   $ transmission gate, switches the tail at its gate
xamp_bias_off    amp_bias         reg_off      vss              vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ tail off after calibration
xamp_in          amp_mirror       amp_inp      amp_tail         amp_tail sky130_fd_pr__nfet_01v8_lvt  w=80    l=2    as=23.2   ad=23.2   ps=161    pd=161    $ weak inversion for transconductance
xamp_fb          amp_out          amp_inn      amp_tail         amp_tail sky130_fd_pr__nfet_01v8_lvt  w=80    l=2    as=23.2   ad=23.2   ps=161    pd=161    $ weak inversion for transconductance
xamp_up          amp_mirror       amp_mirror   vdd              vdd  sky130_fd_pr__pfet_01v8      w=8     l=2    as=2.32   ad=2.32   ps=16.6   pd=16.6   $ mirror load
xamp_out         amp_out          amp_mirror   vdd              vdd  sky130_fd_pr__pfet_01v8      w=8     l=2    as=2.32   ad=2.32   ps=16.6   pd=16.6   $ mirror load

* amplifier switches, inputs and output
xamp_inp_n       amp_inp          reg_en       pb_drain         vss  sky130_fd_pr__nfet_01v8      w=1     l=0.5  as=0.29   ad=0.29   ps=2.58   pd=2.58   $ transmission gate
xamp_inp_p       amp_inp          reg_off      pb_drain         vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.5  as=0.29   ad=0.29   ps=2.58   pd=2.58   $ transmission gate
xamp_inn_n       amp_inn          reg_en       pb               vss  sky130_fd_pr__nfet_01v8      w=1     l=0.5  as=0.29   ad=0.29   ps=2.58   pd=2.58   $ transmission gate
xamp_inn_p       amp_inn          reg_off      pb               vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.5  as=0.29   ad=0.29   ps=2.58   pd=2.58   $ transmission gate
xamp_out_n       amp_out          reg_en       pb               vss  sky130_fd_pr__nfet_01v8      w=2     l=0.5  as=0.58   ad=0.58   ps=4.58   pd=4.58   $ transmission gate, carries the slew current
xamp_out_p       amp_out          reg_off      pb               vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.5  as=0.58   ad=0.58   ps=4.58   pd=4.58   $ transmission gate, carries the slew current

* ---------------------------------------------------------------------------
* Line nb
* ---------------------------------------------------------------------------
* nb is copied from pb so that the heavy nb load stays off the sum node.
xnb_feed         nb               pb           vdd              vdd  sky130_fd_pr__pfet_01v8      w=16    l=4    as=4.64   ad=4.64   ps=32.6   pd=32.6   $ consumer geometry
xnb_casc         nb               nb           nb_mid           vss  sky130_fd_pr__nfet_01v8      w=6     l=1    as=1.74   ad=1.74   ps=12.6   pd=12.6   $ consumer geometry, cascode half
xnb              nb_mid           nb           vss              vss  sky130_fd_pr__nfet_01v8      w=4     l=16   as=1.16   ad=1.16   ps=8.58   pd=8.58   $ consumer geometry
xnb_off          nb               en_b         vss              vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ park at vss when en is low

* ---------------------------------------------------------------------------
* Start boost
* ---------------------------------------------------------------------------
* While init is high, four copies of the nb branch run beside the main one at
* the same current density, so the line lands on its final voltage. The
* copies are gated at their gates and drains, which keeps the release charge
* off the pb line.

* pb gate for nb copies
xpg_n            pb_gate          boost        pb               vss  sky130_fd_pr__nfet_01v8      w=1     l=0.5  as=0.29   ad=0.29   ps=2.58   pd=2.58   $ transmission gate
xpg_p            pb_gate          boost_b      pb               vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.5  as=0.29   ad=0.29   ps=2.58   pd=2.58   $ transmission gate
xpg_off          pb_gate          boost        vdd              vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ copies off after init

* nb copies
xnbc_c0          nb_boost         nb_boost     nbc_mid0         vss  sky130_fd_pr__nfet_01v8      w=6     l=1    as=1.74   ad=1.74   ps=12.6   pd=12.6   $ copy of nb diode
xnbc_d0          nbc_mid0         nb_boost     vss              vss  sky130_fd_pr__nfet_01v8      w=4     l=16   as=1.16   ad=1.16   ps=8.58   pd=8.58   $ copy of nb diode
xnbc_s0          nb_boost         pb_gate      vdd              vdd  sky130_fd_pr__pfet_01v8      w=16    l=4    as=4.64   ad=4.64   ps=32.6   pd=32.6   $ copy of nb feed
xnbc_c1          nb_boost         nb_boost     nbc_mid1         vss  sky130_fd_pr__nfet_01v8      w=6     l=1    as=1.74   ad=1.74   ps=12.6   pd=12.6   $ copy of nb diode
xnbc_d1          nbc_mid1         nb_boost     vss              vss  sky130_fd_pr__nfet_01v8      w=4     l=16   as=1.16   ad=1.16   ps=8.58   pd=8.58   $ copy of nb diode
xnbc_s1          nb_boost         pb_gate      vdd              vdd  sky130_fd_pr__pfet_01v8      w=16    l=4    as=4.64   ad=4.64   ps=32.6   pd=32.6   $ copy of nb feed
xnbc_c2          nb_boost         nb_boost     nbc_mid2         vss  sky130_fd_pr__nfet_01v8      w=6     l=1    as=1.74   ad=1.74   ps=12.6   pd=12.6   $ copy of nb diode
xnbc_d2          nbc_mid2         nb_boost     vss              vss  sky130_fd_pr__nfet_01v8      w=4     l=16   as=1.16   ad=1.16   ps=8.58   pd=8.58   $ copy of nb diode
xnbc_s2          nb_boost         pb_gate      vdd              vdd  sky130_fd_pr__pfet_01v8      w=16    l=4    as=4.64   ad=4.64   ps=32.6   pd=32.6   $ copy of nb feed
xnbc_c3          nb_boost         nb_boost     nbc_mid3         vss  sky130_fd_pr__nfet_01v8      w=6     l=1    as=1.74   ad=1.74   ps=12.6   pd=12.6   $ copy of nb diode
xnbc_d3          nbc_mid3         nb_boost     vss              vss  sky130_fd_pr__nfet_01v8      w=4     l=16   as=1.16   ad=1.16   ps=8.58   pd=8.58   $ copy of nb diode
xnbc_s3          nb_boost         pb_gate      vdd              vdd  sky130_fd_pr__pfet_01v8      w=16    l=4    as=4.64   ad=4.64   ps=32.6   pd=32.6   $ copy of nb feed
xnbc_off         nb_boost         boost_b      vss              vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42   pd=1.42   $ copies off after init
xnbc_n           nb_boost         boost        nb               vss  sky130_fd_pr__nfet_01v8      w=1     l=0.5  as=0.29   ad=0.29   ps=2.58   pd=2.58   $ transmission gate
xnbc_p           nb_boost         boost_b      nb               vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.5  as=0.29   ad=0.29   ps=2.58   pd=2.58   $ transmission gate

* coarse pull of pb and nb
* The lvt devices pull pb down from vdd to about 0.3 V above the iptat line
* and nb up to about 0.3 V below the sum, then go quiet. They never set the level.
xpull_pb         pull_pb          iptat        pb               vdd  sky130_fd_pr__pfet_01v8_lvt  w=20    l=0.5  as=5.8    ad=5.8    ps=40.6   pd=40.6   $ wide lvt, strong above the stop level
xpull_pbs        pull_pb          boost        vss              vss  sky130_fd_pr__nfet_01v8      w=1     l=0.5  as=0.29   ad=0.29   ps=2.58   pd=2.58   $ init switch
xpull_nb         pull_nb          sum          nb               vss  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.5  as=0.58   ad=0.58   ps=4.58   pd=4.58   $ lvt follower
xpull_nbs        pull_nb          boost_b      vdd              vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.5  as=0.29   ad=0.29   ps=2.58   pd=2.58   $ init switch

.ends kf_dac
