* 4 m of cat5e as a lumped ladder, 20 sections of 0.2 m
* per metre: 100 ohm, 52 pF, 0.52 uH loop, 0.19 ohm loop
.subckt cat5e_4m NA NB FA FB
xs1 NA NB n1a n1b cat5e_section
xs2 n1a n1b n2a n2b cat5e_section
xs3 n2a n2b n3a n3b cat5e_section
xs4 n3a n3b n4a n4b cat5e_section
xs5 n4a n4b n5a n5b cat5e_section
xs6 n5a n5b n6a n6b cat5e_section
xs7 n6a n6b n7a n7b cat5e_section
xs8 n7a n7b n8a n8b cat5e_section
xs9 n8a n8b n9a n9b cat5e_section
xs10 n9a n9b n10a n10b cat5e_section
xs11 n10a n10b n11a n11b cat5e_section
xs12 n11a n11b n12a n12b cat5e_section
xs13 n12a n12b n13a n13b cat5e_section
xs14 n13a n13b n14a n14b cat5e_section
xs15 n14a n14b n15a n15b cat5e_section
xs16 n15a n15b n16a n16b cat5e_section
xs17 n16a n16b n17a n17b cat5e_section
xs18 n17a n17b n18a n18b cat5e_section
xs19 n18a n18b n19a n19b cat5e_section
xs20 n19a n19b FA FB cat5e_section
.ends

* half the loop inductance and resistance in each conductor
.subckt cat5e_section IA IB OA OB
la IA ma 52n
ra ma OA 19m
lb IB mb 52n
rb mb OB 19m
cab OA OB 10.4p
.ends
