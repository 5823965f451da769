* Numerator switch network

* One copy of a tap capacitor with its four switches and drivers. The suffix is the switch size.
.subckt ncopy_s tp bp tn bn vinp vinn sump sumn vcm trk_e trk_l pa_e pa_l trk dmp
+ vdda vssa vddd vssd units=1

* Drive the four switch roles
xd1 trk trk_l s1 s1b vddd vssd swdrv
xd2 trk trk_e s2 s2b vddd vssd swdrv
xd3 dmp pa_l s3 s3b vddd vssd swdrv
xd4 dmp pa_e s4 s4b vddd vssd swdrv

* Track
xs1p bp vinp s1 s1b vdda vssa sw_s
xs2p tp vcm s2 s2b vdda vssa sw_s
xs1n bn vinn s1 s1b vdda vssa sw_s
xs2n tn vcm s2 s2b vdda vssa sw_s

* Dump
xs3p bp vcm s3 s3b vdda vssa sw_s
xs4p tp sump s4 s4b vdda vssa sw_s
xs3n bn vcm s3 s3b vdda vssa sw_s
xs4n tn sumn s4 s4b vdda vssa sw_s

* Estimated wire loads
* Figures from the recursion section's C-only extraction (make wires): sw_s pins as
* extracted alone, 0.95 fF a top plate and 1.08 fF a bottom plate, 0.16 fF/um of
* drive line. A switch's own coupling across it (4.21 fF) is counted on its x side only.

* Each drive line runs about 150 um from its driver to the p and n switches:
* 150 um x 0.16 fF/um, two switch gate pins (3.37 fF en, 3.66 fF enb) and the driver's
* on (2.90 fF) or onb (7.95 fF) pin
cw1 s1 vssd 33.6f
cw1b s1b vssd 39.3f
cw2 s2 vssd 33.6f
cw2b s2b vssd 39.3f
cw3 s3 vssd 33.6f
cw3b s3b vssd 39.3f
cw4 s4 vssd 33.6f
cw4b s4b vssd 39.3f

* Plates of the copy's units at 0.95 and 1.08 fF a unit, and the c sides of the two
* switches on each plate less their coupling across (2 x 3.79 fF)
cwtp tp vssa {units*0.95e-15 + 7.58e-15}
cwtn tn vssa {units*0.95e-15 + 7.58e-15}
cwbp bp vssa {units*1.08e-15 + 7.58e-15}
cwbn bn vssa {units*1.08e-15 + 7.58e-15}

* x sides of the switches on the summing node, the input and vcm (7.00 fF each)
cwsump sump vssa 7.00f
cwsumn sumn vssa 7.00f
cwinp vinp vssa 7.00f
cwinn vinn vssa 7.00f
cwvcm vcm vssa 28.00f
.ends

* Copies with the medium and large switches
.subckt ncopy_m tp bp tn bn vinp vinn sump sumn vcm trk_e trk_l pa_e pa_l trk dmp
+ vdda vssa vddd vssd units=1

xd1 trk trk_l s1 s1b vddd vssd swdrv
xd2 trk trk_e s2 s2b vddd vssd swdrv
xd3 dmp pa_l s3 s3b vddd vssd swdrv
xd4 dmp pa_e s4 s4b vddd vssd swdrv

xs1p bp vinp s1 s1b vdda vssa sw_m
xs2p tp vcm s2 s2b vdda vssa sw_m
xs1n bn vinn s1 s1b vdda vssa sw_m
xs2n tn vcm s2 s2b vdda vssa sw_m

xs3p bp vcm s3 s3b vdda vssa sw_m
xs4p tp sump s4 s4b vdda vssa sw_m
xs3n bn vcm s3 s3b vdda vssa sw_m
xs4n tn sumn s4 s4b vdda vssa sw_m

* Estimated wire loads, figured as in ncopy_s with the sw_m pins (6.25 fF across the switch)

* Each drive line runs about 150 um from its driver to the p and n switches:
* 150 um x 0.16 fF/um, two switch gate pins (4.13 fF en, 4.64 fF enb) and the driver's
* on (2.90 fF) or onb (7.95 fF) pin
cw1 s1 vssd 35.2f
cw1b s1b vssd 41.2f
cw2 s2 vssd 35.2f
cw2b s2b vssd 41.2f
cw3 s3 vssd 35.2f
cw3b s3b vssd 41.2f
cw4 s4 vssd 35.2f
cw4b s4b vssd 41.2f

* Plates of the copy's units at 0.95 and 1.08 fF a unit, and the c sides of the two
* switches on each plate less their coupling across (2 x 4.59 fF)
cwtp tp vssa {units*0.95e-15 + 9.18e-15}
cwtn tn vssa {units*0.95e-15 + 9.18e-15}
cwbp bp vssa {units*1.08e-15 + 9.18e-15}
cwbn bn vssa {units*1.08e-15 + 9.18e-15}

* x sides of the switches on the summing node, the input and vcm (9.47 fF each)
cwsump sump vssa 9.47f
cwsumn sumn vssa 9.47f
cwinp vinp vssa 9.47f
cwinn vinn vssa 9.47f
cwvcm vcm vssa 37.88f
.ends

.subckt ncopy_l tp bp tn bn vinp vinn sump sumn vcm trk_e trk_l pa_e pa_l trk dmp
+ vdda vssa vddd vssd units=1

xd1 trk trk_l s1 s1b vddd vssd swdrv
xd2 trk trk_e s2 s2b vddd vssd swdrv
xd3 dmp pa_l s3 s3b vddd vssd swdrv
xd4 dmp pa_e s4 s4b vddd vssd swdrv

xs1p bp vinp s1 s1b vdda vssa sw_l
xs2p tp vcm s2 s2b vdda vssa sw_l
xs1n bn vinn s1 s1b vdda vssa sw_l
xs2n tn vcm s2 s2b vdda vssa sw_l

xs3p bp vcm s3 s3b vdda vssa sw_l
xs4p tp sump s4 s4b vdda vssa sw_l
xs3n bn vcm s3 s3b vdda vssa sw_l
xs4n tn sumn s4 s4b vdda vssa sw_l

* Estimated wire loads, figured as in ncopy_s with the sw_l pins (9.70 fF across the switch)

* Each drive line runs about 150 um from its driver to the p and n switches:
* 150 um x 0.16 fF/um, two switch gate pins (5.40 fF en, 6.30 fF enb) and the driver's
* on (2.90 fF) or onb (7.95 fF) pin
cw1 s1 vssd 37.7f
cw1b s1b vssd 44.6f
cw2 s2 vssd 37.7f
cw2b s2b vssd 44.6f
cw3 s3 vssd 37.7f
cw3b s3b vssd 44.6f
cw4 s4 vssd 37.7f
cw4b s4b vssd 44.6f

* Plates of the copy's units at 0.95 and 1.08 fF a unit, and the c sides of the two
* switches on each plate less their coupling across (2 x 6.49 fF)
cwtp tp vssa {units*0.95e-15 + 12.98e-15}
cwtn tn vssa {units*0.95e-15 + 12.98e-15}
cwbp bp vssa {units*1.08e-15 + 12.98e-15}
cwbn bn vssa {units*1.08e-15 + 12.98e-15}

* x sides of the switches on the summing node, the input and vcm (14.21 fF each)
cwsump sump vssa 14.21f
cwsumn sumn vssa 14.21f
cwinp vinp vssa 14.21f
cwinn vinn vssa 14.21f
cwvcm vcm vssa 56.84f
.ends

.subckt numerator vinp vinn sump sumn vcm trk_e0 trk_e1 trk_e2 trk_l0 trk_l1 trk_l2 pa_e pa_l
+ trk0_0 trk0_1 trk0_2 trk0_3 trk0_4 trk0_5 trk0_6 trk0_7 trk0_8 trk0_9 trk1_0 trk1_1 trk1_2
+ trk1_3 trk1_4 trk1_5 trk1_6 trk1_7 trk1_8 trk1_9 trk1_10 trk1_11 trk1_12 trk1_13 trk2_0 trk2_1
+ trk2_2 trk2_3 trk2_4 trk2_5 trk2_6 trk2_7 trk2_8 dmp0_0 dmp0_1 dmp0_2 dmp0_3 dmp0_4 dmp0_5
+ dmp0_6 dmp0_7 dmp0_8 dmp0_9 dmp1_0 dmp1_1 dmp1_2 dmp1_3 dmp1_4 dmp1_5 dmp1_6 dmp1_7 dmp1_8
+ dmp1_9 dmp1_10 dmp1_11 dmp1_12 dmp1_13 dmp2_0 dmp2_1 dmp2_2 dmp2_3 dmp2_4 dmp2_5 dmp2_6 dmp2_7
+ dmp2_8 vdda vssa vddd vssd

* Branch 0, taps q0 q3 q6 q9 with 1 to 4 copies
xq0 b0tp0 b0bp0 b0tp1 b0bp1 b0tp2 b0bp2 b0tp3 b0bp3 b0tp4 b0bp4 b0tp5 b0bp5 b0tp6 b0bp6 b0tp7
+ b0bp7 b0tp8 b0bp8 b0tp9 b0bp9 b0tn0 b0bn0 b0tn1 b0bn1 b0tn2 b0bn2 b0tn3 b0bn3 b0tn4 b0bn4
+ b0tn5 b0bn5 b0tn6 b0bn6 b0tn7 b0bn7 b0tn8 b0bn8 b0tn9 b0bn9 num_q0
xb0c0 b0tp0 b0bp0 b0tn0 b0bn0 vinp vinn sump sumn vcm trk_e0 trk_l0 pa_e pa_l
+ trk0_0 dmp0_0 vdda vssa vddd vssd ncopy_s units=1
xb0c1 b0tp1 b0bp1 b0tn1 b0bn1 vinp vinn sump sumn vcm trk_e0 trk_l0 pa_e pa_l
+ trk0_1 dmp0_1 vdda vssa vddd vssd ncopy_l units=14
xb0c2 b0tp2 b0bp2 b0tn2 b0bn2 vinp vinn sump sumn vcm trk_e0 trk_l0 pa_e pa_l
+ trk0_2 dmp0_2 vdda vssa vddd vssd ncopy_l units=14
xb0c3 b0tp3 b0bp3 b0tn3 b0bn3 vinp vinn sump sumn vcm trk_e0 trk_l0 pa_e pa_l
+ trk0_3 dmp0_3 vdda vssa vddd vssd ncopy_l units=14
xb0c4 b0tp4 b0bp4 b0tn4 b0bn4 vinp vinn sump sumn vcm trk_e0 trk_l0 pa_e pa_l
+ trk0_4 dmp0_4 vdda vssa vddd vssd ncopy_l units=14
xb0c5 b0tp5 b0bp5 b0tn5 b0bn5 vinp vinn sump sumn vcm trk_e0 trk_l0 pa_e pa_l
+ trk0_5 dmp0_5 vdda vssa vddd vssd ncopy_l units=14
xb0c6 b0tp6 b0bp6 b0tn6 b0bn6 vinp vinn sump sumn vcm trk_e0 trk_l0 pa_e pa_l
+ trk0_6 dmp0_6 vdda vssa vddd vssd ncopy_s units=4
xb0c7 b0tp7 b0bp7 b0tn7 b0bn7 vinp vinn sump sumn vcm trk_e0 trk_l0 pa_e pa_l
+ trk0_7 dmp0_7 vdda vssa vddd vssd ncopy_s units=4
xb0c8 b0tp8 b0bp8 b0tn8 b0bn8 vinp vinn sump sumn vcm trk_e0 trk_l0 pa_e pa_l
+ trk0_8 dmp0_8 vdda vssa vddd vssd ncopy_s units=4
xb0c9 b0tp9 b0bp9 b0tn9 b0bn9 vinp vinn sump sumn vcm trk_e0 trk_l0 pa_e pa_l
+ trk0_9 dmp0_9 vdda vssa vddd vssd ncopy_s units=4

* Branch 1, taps q1 q4 q7 q10 with 2 to 5 copies
xq1 b1tp0 b1bp0 b1tp1 b1bp1 b1tp2 b1bp2 b1tp3 b1bp3 b1tp4 b1bp4 b1tp5 b1bp5 b1tp6 b1bp6 b1tp7
+ b1bp7 b1tp8 b1bp8 b1tp9 b1bp9 b1tp10 b1bp10 b1tp11 b1bp11 b1tp12 b1bp12 b1tp13 b1bp13 b1tn0
+ b1bn0 b1tn1 b1bn1 b1tn2 b1bn2 b1tn3 b1bn3 b1tn4 b1bn4 b1tn5 b1bn5 b1tn6 b1bn6 b1tn7 b1bn7
+ b1tn8 b1bn8 b1tn9 b1bn9 b1tn10 b1bn10 b1tn11 b1bn11 b1tn12 b1bn12 b1tn13 b1bn13 num_q1
xb1c0 b1tp0 b1bp0 b1tn0 b1bn0 vinp vinn sump sumn vcm trk_e1 trk_l1 pa_e pa_l
+ trk1_0 dmp1_0 vdda vssa vddd vssd ncopy_s units=4
xb1c1 b1tp1 b1bp1 b1tn1 b1bn1 vinp vinn sump sumn vcm trk_e1 trk_l1 pa_e pa_l
+ trk1_1 dmp1_1 vdda vssa vddd vssd ncopy_s units=4
xb1c2 b1tp2 b1bp2 b1tn2 b1bn2 vinp vinn sump sumn vcm trk_e1 trk_l1 pa_e pa_l
+ trk1_2 dmp1_2 vdda vssa vddd vssd ncopy_l units=17
xb1c3 b1tp3 b1bp3 b1tn3 b1bn3 vinp vinn sump sumn vcm trk_e1 trk_l1 pa_e pa_l
+ trk1_3 dmp1_3 vdda vssa vddd vssd ncopy_l units=17
xb1c4 b1tp4 b1bp4 b1tn4 b1bn4 vinp vinn sump sumn vcm trk_e1 trk_l1 pa_e pa_l
+ trk1_4 dmp1_4 vdda vssa vddd vssd ncopy_l units=17
xb1c5 b1tp5 b1bp5 b1tn5 b1bn5 vinp vinn sump sumn vcm trk_e1 trk_l1 pa_e pa_l
+ trk1_5 dmp1_5 vdda vssa vddd vssd ncopy_m units=10
xb1c6 b1tp6 b1bp6 b1tn6 b1bn6 vinp vinn sump sumn vcm trk_e1 trk_l1 pa_e pa_l
+ trk1_6 dmp1_6 vdda vssa vddd vssd ncopy_m units=10
xb1c7 b1tp7 b1bp7 b1tn7 b1bn7 vinp vinn sump sumn vcm trk_e1 trk_l1 pa_e pa_l
+ trk1_7 dmp1_7 vdda vssa vddd vssd ncopy_m units=10
xb1c8 b1tp8 b1bp8 b1tn8 b1bn8 vinp vinn sump sumn vcm trk_e1 trk_l1 pa_e pa_l
+ trk1_8 dmp1_8 vdda vssa vddd vssd ncopy_m units=10
xb1c9 b1tp9 b1bp9 b1tn9 b1bn9 vinp vinn sump sumn vcm trk_e1 trk_l1 pa_e pa_l
+ trk1_9 dmp1_9 vdda vssa vddd vssd ncopy_s units=2
xb1c10 b1tp10 b1bp10 b1tn10 b1bn10 vinp vinn sump sumn vcm trk_e1 trk_l1 pa_e pa_l
+ trk1_10 dmp1_10 vdda vssa vddd vssd ncopy_s units=2
xb1c11 b1tp11 b1bp11 b1tn11 b1bn11 vinp vinn sump sumn vcm trk_e1 trk_l1 pa_e pa_l
+ trk1_11 dmp1_11 vdda vssa vddd vssd ncopy_s units=2
xb1c12 b1tp12 b1bp12 b1tn12 b1bn12 vinp vinn sump sumn vcm trk_e1 trk_l1 pa_e pa_l
+ trk1_12 dmp1_12 vdda vssa vddd vssd ncopy_s units=2
xb1c13 b1tp13 b1bp13 b1tn13 b1bn13 vinp vinn sump sumn vcm trk_e1 trk_l1 pa_e pa_l
+ trk1_13 dmp1_13 vdda vssa vddd vssd ncopy_s units=2

* Branch 2, taps q2 q5 q8 with 2 to 4 copies
xq2 b2tp0 b2bp0 b2tp1 b2bp1 b2tp2 b2bp2 b2tp3 b2bp3 b2tp4 b2bp4 b2tp5 b2bp5 b2tp6 b2bp6 b2tp7
+ b2bp7 b2tp8 b2bp8 b2tn0 b2bn0 b2tn1 b2bn1 b2tn2 b2bn2 b2tn3 b2bn3 b2tn4 b2bn4 b2tn5 b2bn5
+ b2tn6 b2bn6 b2tn7 b2bn7 b2tn8 b2bn8 num_q2
xb2c0 b2tp0 b2bp0 b2tn0 b2bn0 vinp vinn sump sumn vcm trk_e2 trk_l2 pa_e pa_l
+ trk2_0 dmp2_0 vdda vssa vddd vssd ncopy_m units=9
xb2c1 b2tp1 b2bp1 b2tn1 b2bn1 vinp vinn sump sumn vcm trk_e2 trk_l2 pa_e pa_l
+ trk2_1 dmp2_1 vdda vssa vddd vssd ncopy_m units=9
xb2c2 b2tp2 b2bp2 b2tn2 b2bn2 vinp vinn sump sumn vcm trk_e2 trk_l2 pa_e pa_l
+ trk2_2 dmp2_2 vdda vssa vddd vssd ncopy_l units=16
xb2c3 b2tp3 b2bp3 b2tn3 b2bn3 vinp vinn sump sumn vcm trk_e2 trk_l2 pa_e pa_l
+ trk2_3 dmp2_3 vdda vssa vddd vssd ncopy_l units=16
xb2c4 b2tp4 b2bp4 b2tn4 b2bn4 vinp vinn sump sumn vcm trk_e2 trk_l2 pa_e pa_l
+ trk2_4 dmp2_4 vdda vssa vddd vssd ncopy_l units=16
xb2c5 b2tp5 b2bp5 b2tn5 b2bn5 vinp vinn sump sumn vcm trk_e2 trk_l2 pa_e pa_l
+ trk2_5 dmp2_5 vdda vssa vddd vssd ncopy_m units=7
xb2c6 b2tp6 b2bp6 b2tn6 b2bn6 vinp vinn sump sumn vcm trk_e2 trk_l2 pa_e pa_l
+ trk2_6 dmp2_6 vdda vssa vddd vssd ncopy_m units=7
xb2c7 b2tp7 b2bp7 b2tn7 b2bn7 vinp vinn sump sumn vcm trk_e2 trk_l2 pa_e pa_l
+ trk2_7 dmp2_7 vdda vssa vddd vssd ncopy_m units=7
xb2c8 b2tp8 b2bp8 b2tn8 b2bn8 vinp vinn sump sumn vcm trk_e2 trk_l2 pa_e pa_l
+ trk2_8 dmp2_8 vdda vssa vddd vssd ncopy_m units=7

* Estimated wire loads
* Figures from the recursion section's C-only extraction (make wires). The summing lines
* cross the numerator array, about 500 um each, shielded as the recursion's summing nodes
* xs_p and xs_n, which give 0.21 fF/um less their plates and switch pins.
cwsump sump vssa 105f
cwsumn sumn vssa 105f

* The input and vcm lines run about 500 um each at 0.16 fF/um, the figure of the recursion's
* 50 drive and phase lines less their pins, in the same unshielded channel group
cwinp vinp vssa 80f
cwinn vinn vssa 80f
cwvcm vcm vssa 80f

* Each phase line runs about 600 um at 0.16 fF/um (96 fF) to the ph pin of every driver of
* its role, 3.35 fF each: 10 drivers on branch 0, 14 on branch 1, 9 on branch 2, 33 in phase A
cwtrke0 trk_e0 vssd 130f
cwtrke1 trk_e1 vssd 143f
cwtrke2 trk_e2 vssd 126f
cwtrkl0 trk_l0 vssd 130f
cwtrkl1 trk_l1 vssd 143f
cwtrkl2 trk_l2 vssd 126f
cwpae pa_e vssd 207f
cwpal pa_l vssd 207f
.ends numerator
