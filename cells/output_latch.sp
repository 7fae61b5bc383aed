.subckt output_latch M0 M1 M2 M3 M4 M5 M6 M7 LAT Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VA VSS
* LATCH ENABLE
XPL LATB LAT VA VA sg13_lv_pmos w=0.30u l=0.30u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.30 um leaks a sixth of 0.13 um at ff 70 C
XNL LATB LAT VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum length, the lowest nMOS leakage

* BITS
* Clocked inverters on both the input and the feedback, so LAT never has to overdrive the held state and a
* floating M is cut off by both enable devices while LAT is low. The input stage is drawn wide,
* because Q follows M on the read's critical path at ss, 0 C; that width adds 0.26 nA a bit to the hold current
* at ff, 70 C (0.96 nA).
XPI0 IN0 M0 VA VA sg13_lv_pmos w=0.60u l=0.30u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ input data pMOS
XPE0 X0 LATB IN0 VA sg13_lv_pmos w=0.60u l=0.30u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ input enable
XNE0 X0 LAT IS0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ input enable
XNI0 IS0 M0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ input data nMOS
XPO0 Q0 X0 VA VA sg13_lv_pmos w=0.60u l=0.30u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ flip-flop input and 10 fF within 1 ns at ss
XNO0 Q0 X0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XPO0
XPF0 FP0 Q0 VA VA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback, weak
XPG0 X0 LAT FP0 VA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback enable
XNG0 X0 LATB FN0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback enable
XNF0 FN0 Q0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback, weak

XPI1 IN1 M1 VA VA sg13_lv_pmos w=0.60u l=0.30u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ input data pMOS
XPE1 X1 LATB IN1 VA sg13_lv_pmos w=0.60u l=0.30u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ input enable
XNE1 X1 LAT IS1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ input enable
XNI1 IS1 M1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ input data nMOS
XPO1 Q1 X1 VA VA sg13_lv_pmos w=0.60u l=0.30u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ flip-flop input and 10 fF within 1 ns at ss
XNO1 Q1 X1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XPO1
XPF1 FP1 Q1 VA VA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback, weak
XPG1 X1 LAT FP1 VA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback enable
XNG1 X1 LATB FN1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback enable
XNF1 FN1 Q1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback, weak

XPI2 IN2 M2 VA VA sg13_lv_pmos w=0.60u l=0.30u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ input data pMOS
XPE2 X2 LATB IN2 VA sg13_lv_pmos w=0.60u l=0.30u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ input enable
XNE2 X2 LAT IS2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ input enable
XNI2 IS2 M2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ input data nMOS
XPO2 Q2 X2 VA VA sg13_lv_pmos w=0.60u l=0.30u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ flip-flop input and 10 fF within 1 ns at ss
XNO2 Q2 X2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XPO2
XPF2 FP2 Q2 VA VA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback, weak
XPG2 X2 LAT FP2 VA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback enable
XNG2 X2 LATB FN2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback enable
XNF2 FN2 Q2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback, weak

XPI3 IN3 M3 VA VA sg13_lv_pmos w=0.60u l=0.30u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ input data pMOS
XPE3 X3 LATB IN3 VA sg13_lv_pmos w=0.60u l=0.30u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ input enable
XNE3 X3 LAT IS3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ input enable
XNI3 IS3 M3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ input data nMOS
XPO3 Q3 X3 VA VA sg13_lv_pmos w=0.60u l=0.30u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ flip-flop input and 10 fF within 1 ns at ss
XNO3 Q3 X3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XPO3
XPF3 FP3 Q3 VA VA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback, weak
XPG3 X3 LAT FP3 VA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback enable
XNG3 X3 LATB FN3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback enable
XNF3 FN3 Q3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback, weak

XPI4 IN4 M4 VA VA sg13_lv_pmos w=0.60u l=0.30u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ input data pMOS
XPE4 X4 LATB IN4 VA sg13_lv_pmos w=0.60u l=0.30u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ input enable
XNE4 X4 LAT IS4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ input enable
XNI4 IS4 M4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ input data nMOS
XPO4 Q4 X4 VA VA sg13_lv_pmos w=0.60u l=0.30u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ flip-flop input and 10 fF within 1 ns at ss
XNO4 Q4 X4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XPO4
XPF4 FP4 Q4 VA VA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback, weak
XPG4 X4 LAT FP4 VA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback enable
XNG4 X4 LATB FN4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback enable
XNF4 FN4 Q4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback, weak

XPI5 IN5 M5 VA VA sg13_lv_pmos w=0.60u l=0.30u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ input data pMOS
XPE5 X5 LATB IN5 VA sg13_lv_pmos w=0.60u l=0.30u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ input enable
XNE5 X5 LAT IS5 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ input enable
XNI5 IS5 M5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ input data nMOS
XPO5 Q5 X5 VA VA sg13_lv_pmos w=0.60u l=0.30u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ flip-flop input and 10 fF within 1 ns at ss
XNO5 Q5 X5 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XPO5
XPF5 FP5 Q5 VA VA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback, weak
XPG5 X5 LAT FP5 VA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback enable
XNG5 X5 LATB FN5 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback enable
XNF5 FN5 Q5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback, weak

XPI6 IN6 M6 VA VA sg13_lv_pmos w=0.60u l=0.30u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ input data pMOS
XPE6 X6 LATB IN6 VA sg13_lv_pmos w=0.60u l=0.30u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ input enable
XNE6 X6 LAT IS6 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ input enable
XNI6 IS6 M6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ input data nMOS
XPO6 Q6 X6 VA VA sg13_lv_pmos w=0.60u l=0.30u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ flip-flop input and 10 fF within 1 ns at ss
XNO6 Q6 X6 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XPO6
XPF6 FP6 Q6 VA VA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback, weak
XPG6 X6 LAT FP6 VA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback enable
XNG6 X6 LATB FN6 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback enable
XNF6 FN6 Q6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback, weak

XPI7 IN7 M7 VA VA sg13_lv_pmos w=0.60u l=0.30u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ input data pMOS
XPE7 X7 LATB IN7 VA sg13_lv_pmos w=0.60u l=0.30u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ input enable
XNE7 X7 LAT IS7 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ input enable
XNI7 IS7 M7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ input data nMOS
XPO7 Q7 X7 VA VA sg13_lv_pmos w=0.60u l=0.30u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ flip-flop input and 10 fF within 1 ns at ss
XNO7 Q7 X7 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XPO7
XPF7 FP7 Q7 VA VA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback, weak
XPG7 X7 LAT FP7 VA sg13_lv_pmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback enable
XNG7 X7 LATB FN7 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback enable
XNF7 FN7 Q7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback, weak
.ends
