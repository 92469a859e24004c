* liavga model: the Verilog-A device liavga_va (build/model/liavga.osdi) behind the pins of liavga
.subckt liavga_model VDD VSS INP INN OUTP OUTN VOCM IREF G0 G1 G2 EN
+ gain0_db=0 gain1_db=3 gain2_db=6 gain3_db=9 gain4_db=12 pole_hz=30e6 a3=0 wake_us=2
Ndut VDD VSS INP INN OUTP OUTN VOCM IREF G0 G1 G2 EN liavga_nominal
.model liavga_nominal liavga_va gain0_db={gain0_db} gain1_db={gain1_db} gain2_db={gain2_db}
+ gain3_db={gain3_db} gain4_db={gain4_db} pole_hz={pole_hz} a3={a3} wake_us={wake_us}
.ends
