* ROUTES BETWEEN CELLS
* Estimates of the wires that join the drawn cells, until the cells are placed together.
* Each deck that instantiates the cells itself instantiates these too, on its own net names.

* COMPARATOR
.subckt wires_comparator PRE_P PRE_N NBIAS DECISION VSS
cpre_p PRE_P VSS 5f $ 30 um of Metal2 from the preamp to the latch
cpre_n PRE_N VSS 5f $ 30 um of Metal2 from the preamp to the latch
cnbias NBIAS VSS 5f $ 40 um of Metal2 from the bias to the preamp tail
cdecision DECISION VSS 10f $ 60 um of Metal2 from the latch to the control
.ends wires_comparator

* DRIVER OUTPUTS
* gen_cdac.py reads these values to size the final stages of the driver.
.subckt wires_drivers ST STB SIN SINB CONV CONVB LCLK AMP TRACK BIAS_EN
+ HI0 HI1 HI2 HI3 HI4 HI5 HI6 HI7 HI8 HI9
+ HIB0 HIB1 HIB2 HIB3 HIB4 HIB5 HIB6 HIB7 HIB8 HIB9
+ LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 LO8 LO9
+ LOB0 LOB1 LOB2 LOB3 LOB4 LOB5 LOB6 LOB7 LOB8 LOB9
+ VSS
cst ST VSS 10f $ to the top-plate switches
cstb STB VSS 10f $ to the top-plate switches
csin SIN VSS 30f $ along both switch rows of the array
csinb SINB VSS 30f $ along both switch rows of the array
cconv CONV VSS 10f $ to the dummy switches
cconvb CONVB VSS 10f $ to the dummy switches
clclk LCLK VSS 10f $ to the latch
camp AMP VSS 20f $ to the preamp tail switch
ctrack TRACK VSS 20f $ to the preamp tail gate switch
cbias_en BIAS_EN VSS 20f $ to the bias
chi9 HI9 VSS 10f $ 100 um of Metal2 to one bit's switches
chib9 HIB9 VSS 10f $ 100 um of Metal2 to one bit's switches
clo9 LO9 VSS 10f $ 100 um of Metal2 to one bit's switches
clob9 LOB9 VSS 10f $ 100 um of Metal2 to one bit's switches
chi8 HI8 VSS 10f $ 100 um of Metal2 to one bit's switches
chib8 HIB8 VSS 10f $ 100 um of Metal2 to one bit's switches
clo8 LO8 VSS 10f $ 100 um of Metal2 to one bit's switches
clob8 LOB8 VSS 10f $ 100 um of Metal2 to one bit's switches
chi7 HI7 VSS 10f $ 100 um of Metal2 to one bit's switches
chib7 HIB7 VSS 10f $ 100 um of Metal2 to one bit's switches
clo7 LO7 VSS 10f $ 100 um of Metal2 to one bit's switches
clob7 LOB7 VSS 10f $ 100 um of Metal2 to one bit's switches
chi6 HI6 VSS 10f $ 100 um of Metal2 to one bit's switches
chib6 HIB6 VSS 10f $ 100 um of Metal2 to one bit's switches
clo6 LO6 VSS 10f $ 100 um of Metal2 to one bit's switches
clob6 LOB6 VSS 10f $ 100 um of Metal2 to one bit's switches
chi5 HI5 VSS 10f $ 100 um of Metal2 to one bit's switches
chib5 HIB5 VSS 10f $ 100 um of Metal2 to one bit's switches
clo5 LO5 VSS 10f $ 100 um of Metal2 to one bit's switches
clob5 LOB5 VSS 10f $ 100 um of Metal2 to one bit's switches
chi4 HI4 VSS 10f $ 100 um of Metal2 to one bit's switches
chib4 HIB4 VSS 10f $ 100 um of Metal2 to one bit's switches
clo4 LO4 VSS 10f $ 100 um of Metal2 to one bit's switches
clob4 LOB4 VSS 10f $ 100 um of Metal2 to one bit's switches
chi3 HI3 VSS 10f $ 100 um of Metal2 to one bit's switches
chib3 HIB3 VSS 10f $ 100 um of Metal2 to one bit's switches
clo3 LO3 VSS 10f $ 100 um of Metal2 to one bit's switches
clob3 LOB3 VSS 10f $ 100 um of Metal2 to one bit's switches
chi2 HI2 VSS 10f $ 100 um of Metal2 to one bit's switches
chib2 HIB2 VSS 10f $ 100 um of Metal2 to one bit's switches
clo2 LO2 VSS 10f $ 100 um of Metal2 to one bit's switches
clob2 LOB2 VSS 10f $ 100 um of Metal2 to one bit's switches
chi1 HI1 VSS 10f $ 100 um of Metal2 to one bit's switches
chib1 HIB1 VSS 10f $ 100 um of Metal2 to one bit's switches
clo1 LO1 VSS 10f $ 100 um of Metal2 to one bit's switches
clob1 LOB1 VSS 10f $ 100 um of Metal2 to one bit's switches
chi0 HI0 VSS 10f $ 100 um of Metal2 to one bit's switches
chib0 HIB0 VSS 10f $ 100 um of Metal2 to one bit's switches
clo0 LO0 VSS 10f $ 100 um of Metal2 to one bit's switches
clob0 LOB0 VSS 10f $ 100 um of Metal2 to one bit's switches
.ends wires_drivers
