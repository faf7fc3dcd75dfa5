.subckt decoupling VREF VSS
xcap1 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=65 l=4 nf=1 ad=18.85 as=18.85 pd=130.58 ps=130.58 $ 2 pF in inversion at 1.2 V, one finger
xcap2 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=65 l=4 nf=1 ad=18.85 as=18.85 pd=130.58 ps=130.58 $ 2 pF in inversion at 1.2 V, one finger
xcap3 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=65 l=4 nf=1 ad=18.85 as=18.85 pd=130.58 ps=130.58 $ 2 pF in inversion at 1.2 V, one finger
xcap4 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=65 l=4 nf=1 ad=18.85 as=18.85 pd=130.58 ps=130.58 $ 2 pF in inversion at 1.2 V, one finger
xcap5 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=65 l=4 nf=1 ad=18.85 as=18.85 pd=130.58 ps=130.58 $ 2 pF in inversion at 1.2 V, one finger
xcap6 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=65 l=4 nf=1 ad=18.85 as=18.85 pd=130.58 ps=130.58 $ 2 pF in inversion at 1.2 V, one finger
xcap7 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=65 l=4 nf=1 ad=18.85 as=18.85 pd=130.58 ps=130.58 $ 2 pF in inversion at 1.2 V, one finger
xcap8 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=65 l=4 nf=1 ad=18.85 as=18.85 pd=130.58 ps=130.58 $ 2 pF in inversion at 1.2 V, one finger
xcap9 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=65 l=4 nf=1 ad=18.85 as=18.85 pd=130.58 ps=130.58 $ 2 pF in inversion at 1.2 V, one finger
xcap10 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=65 l=4 nf=1 ad=18.85 as=18.85 pd=130.58 ps=130.58 $ 2 pF in inversion at 1.2 V, one finger
.ends decoupling
