.subckt rf_array a b bn_a bn_b

* in-side units, bodies follow clamp
* each unit is 1/150 of 25.0 Mohm at 27 C, contacts included. the bodies of the in-side third
* follow clamp and those of the out-side two thirds the output. their capacitance to the output
* then damps the tia with Cinj and the 10 pF electrode at in, where 60 % on clamp peaked it by 2.7 dB at
* fast_hot
Xr1 a n1 bn_a rhigh w=0.5u l=51.37u
Xr2 n1 n2 bn_a rhigh w=0.5u l=51.37u
Xr3 n2 n3 bn_a rhigh w=0.5u l=51.37u
Xr4 n3 n4 bn_a rhigh w=0.5u l=51.37u
Xr5 n4 n5 bn_a rhigh w=0.5u l=51.37u
Xr6 n5 n6 bn_a rhigh w=0.5u l=51.37u
Xr7 n6 n7 bn_a rhigh w=0.5u l=51.37u
Xr8 n7 n8 bn_a rhigh w=0.5u l=51.37u
Xr9 n8 n9 bn_a rhigh w=0.5u l=51.37u
Xr10 n9 n10 bn_a rhigh w=0.5u l=51.37u
Xr11 n10 n11 bn_a rhigh w=0.5u l=51.37u
Xr12 n11 n12 bn_a rhigh w=0.5u l=51.37u
Xr13 n12 n13 bn_a rhigh w=0.5u l=51.37u
Xr14 n13 n14 bn_a rhigh w=0.5u l=51.37u
Xr15 n14 n15 bn_a rhigh w=0.5u l=51.37u
Xr16 n15 n16 bn_a rhigh w=0.5u l=51.37u
Xr17 n16 n17 bn_a rhigh w=0.5u l=51.37u
Xr18 n17 n18 bn_a rhigh w=0.5u l=51.37u
Xr19 n18 n19 bn_a rhigh w=0.5u l=51.37u
Xr20 n19 n20 bn_a rhigh w=0.5u l=51.37u
Xr21 n20 n21 bn_a rhigh w=0.5u l=51.37u
Xr22 n21 n22 bn_a rhigh w=0.5u l=51.37u
Xr23 n22 n23 bn_a rhigh w=0.5u l=51.37u
Xr24 n23 n24 bn_a rhigh w=0.5u l=51.37u
Xr25 n24 n25 bn_a rhigh w=0.5u l=51.37u
Xr26 n25 n26 bn_a rhigh w=0.5u l=51.37u
Xr27 n26 n27 bn_a rhigh w=0.5u l=51.37u
Xr28 n27 n28 bn_a rhigh w=0.5u l=51.37u
Xr29 n28 n29 bn_a rhigh w=0.5u l=51.37u
Xr30 n29 n30 bn_a rhigh w=0.5u l=51.37u
Xr31 n30 n31 bn_a rhigh w=0.5u l=51.37u
Xr32 n31 n32 bn_a rhigh w=0.5u l=51.37u
Xr33 n32 n33 bn_a rhigh w=0.5u l=51.37u
Xr34 n33 n34 bn_a rhigh w=0.5u l=51.37u
Xr35 n34 n35 bn_a rhigh w=0.5u l=51.37u
Xr36 n35 n36 bn_a rhigh w=0.5u l=51.37u
Xr37 n36 n37 bn_a rhigh w=0.5u l=51.37u
Xr38 n37 n38 bn_a rhigh w=0.5u l=51.37u
Xr39 n38 n39 bn_a rhigh w=0.5u l=51.37u
Xr40 n39 n40 bn_a rhigh w=0.5u l=51.37u
Xr41 n40 n41 bn_a rhigh w=0.5u l=51.37u
Xr42 n41 n42 bn_a rhigh w=0.5u l=51.37u
Xr43 n42 n43 bn_a rhigh w=0.5u l=51.37u
Xr44 n43 n44 bn_a rhigh w=0.5u l=51.37u
Xr45 n44 n45 bn_a rhigh w=0.5u l=51.37u
Xr46 n45 n46 bn_a rhigh w=0.5u l=51.37u
Xr47 n46 n47 bn_a rhigh w=0.5u l=51.37u
Xr48 n47 n48 bn_a rhigh w=0.5u l=51.37u
Xr49 n48 n49 bn_a rhigh w=0.5u l=51.37u
Xr50 n49 n50 bn_a rhigh w=0.5u l=51.37u
* out-side units, bodies follow the output
Xr51 n50 n51 bn_b rhigh w=0.5u l=51.37u
Xr52 n51 n52 bn_b rhigh w=0.5u l=51.37u
Xr53 n52 n53 bn_b rhigh w=0.5u l=51.37u
Xr54 n53 n54 bn_b rhigh w=0.5u l=51.37u
Xr55 n54 n55 bn_b rhigh w=0.5u l=51.37u
Xr56 n55 n56 bn_b rhigh w=0.5u l=51.37u
Xr57 n56 n57 bn_b rhigh w=0.5u l=51.37u
Xr58 n57 n58 bn_b rhigh w=0.5u l=51.37u
Xr59 n58 n59 bn_b rhigh w=0.5u l=51.37u
Xr60 n59 n60 bn_b rhigh w=0.5u l=51.37u
Xr61 n60 n61 bn_b rhigh w=0.5u l=51.37u
Xr62 n61 n62 bn_b rhigh w=0.5u l=51.37u
Xr63 n62 n63 bn_b rhigh w=0.5u l=51.37u
Xr64 n63 n64 bn_b rhigh w=0.5u l=51.37u
Xr65 n64 n65 bn_b rhigh w=0.5u l=51.37u
Xr66 n65 n66 bn_b rhigh w=0.5u l=51.37u
Xr67 n66 n67 bn_b rhigh w=0.5u l=51.37u
Xr68 n67 n68 bn_b rhigh w=0.5u l=51.37u
Xr69 n68 n69 bn_b rhigh w=0.5u l=51.37u
Xr70 n69 n70 bn_b rhigh w=0.5u l=51.37u
Xr71 n70 n71 bn_b rhigh w=0.5u l=51.37u
Xr72 n71 n72 bn_b rhigh w=0.5u l=51.37u
Xr73 n72 n73 bn_b rhigh w=0.5u l=51.37u
Xr74 n73 n74 bn_b rhigh w=0.5u l=51.37u
Xr75 n74 n75 bn_b rhigh w=0.5u l=51.37u
Xr76 n75 n76 bn_b rhigh w=0.5u l=51.37u
Xr77 n76 n77 bn_b rhigh w=0.5u l=51.37u
Xr78 n77 n78 bn_b rhigh w=0.5u l=51.37u
Xr79 n78 n79 bn_b rhigh w=0.5u l=51.37u
Xr80 n79 n80 bn_b rhigh w=0.5u l=51.37u
Xr81 n80 n81 bn_b rhigh w=0.5u l=51.37u
Xr82 n81 n82 bn_b rhigh w=0.5u l=51.37u
Xr83 n82 n83 bn_b rhigh w=0.5u l=51.37u
Xr84 n83 n84 bn_b rhigh w=0.5u l=51.37u
Xr85 n84 n85 bn_b rhigh w=0.5u l=51.37u
Xr86 n85 n86 bn_b rhigh w=0.5u l=51.37u
Xr87 n86 n87 bn_b rhigh w=0.5u l=51.37u
Xr88 n87 n88 bn_b rhigh w=0.5u l=51.37u
Xr89 n88 n89 bn_b rhigh w=0.5u l=51.37u
Xr90 n89 n90 bn_b rhigh w=0.5u l=51.37u

Xr91 n90 n91 bn_b rhigh w=0.5u l=51.37u
Xr92 n91 n92 bn_b rhigh w=0.5u l=51.37u
Xr93 n92 n93 bn_b rhigh w=0.5u l=51.37u
Xr94 n93 n94 bn_b rhigh w=0.5u l=51.37u
Xr95 n94 n95 bn_b rhigh w=0.5u l=51.37u
Xr96 n95 n96 bn_b rhigh w=0.5u l=51.37u
Xr97 n96 n97 bn_b rhigh w=0.5u l=51.37u
Xr98 n97 n98 bn_b rhigh w=0.5u l=51.37u
Xr99 n98 n99 bn_b rhigh w=0.5u l=51.37u
Xr100 n99 n100 bn_b rhigh w=0.5u l=51.37u
Xr101 n100 n101 bn_b rhigh w=0.5u l=51.37u
Xr102 n101 n102 bn_b rhigh w=0.5u l=51.37u
Xr103 n102 n103 bn_b rhigh w=0.5u l=51.37u
Xr104 n103 n104 bn_b rhigh w=0.5u l=51.37u
Xr105 n104 n105 bn_b rhigh w=0.5u l=51.37u
Xr106 n105 n106 bn_b rhigh w=0.5u l=51.37u
Xr107 n106 n107 bn_b rhigh w=0.5u l=51.37u
Xr108 n107 n108 bn_b rhigh w=0.5u l=51.37u
Xr109 n108 n109 bn_b rhigh w=0.5u l=51.37u
Xr110 n109 n110 bn_b rhigh w=0.5u l=51.37u
Xr111 n110 n111 bn_b rhigh w=0.5u l=51.37u
Xr112 n111 n112 bn_b rhigh w=0.5u l=51.37u
Xr113 n112 n113 bn_b rhigh w=0.5u l=51.37u
Xr114 n113 n114 bn_b rhigh w=0.5u l=51.37u
Xr115 n114 n115 bn_b rhigh w=0.5u l=51.37u
Xr116 n115 n116 bn_b rhigh w=0.5u l=51.37u
Xr117 n116 n117 bn_b rhigh w=0.5u l=51.37u
Xr118 n117 n118 bn_b rhigh w=0.5u l=51.37u
Xr119 n118 n119 bn_b rhigh w=0.5u l=51.37u
Xr120 n119 n120 bn_b rhigh w=0.5u l=51.37u
Xr121 n120 n121 bn_b rhigh w=0.5u l=51.37u
Xr122 n121 n122 bn_b rhigh w=0.5u l=51.37u
Xr123 n122 n123 bn_b rhigh w=0.5u l=51.37u
Xr124 n123 n124 bn_b rhigh w=0.5u l=51.37u
Xr125 n124 n125 bn_b rhigh w=0.5u l=51.37u
Xr126 n125 n126 bn_b rhigh w=0.5u l=51.37u
Xr127 n126 n127 bn_b rhigh w=0.5u l=51.37u
Xr128 n127 n128 bn_b rhigh w=0.5u l=51.37u
Xr129 n128 n129 bn_b rhigh w=0.5u l=51.37u
Xr130 n129 n130 bn_b rhigh w=0.5u l=51.37u
Xr131 n130 n131 bn_b rhigh w=0.5u l=51.37u
Xr132 n131 n132 bn_b rhigh w=0.5u l=51.37u
Xr133 n132 n133 bn_b rhigh w=0.5u l=51.37u
Xr134 n133 n134 bn_b rhigh w=0.5u l=51.37u
Xr135 n134 n135 bn_b rhigh w=0.5u l=51.37u
Xr136 n135 n136 bn_b rhigh w=0.5u l=51.37u
Xr137 n136 n137 bn_b rhigh w=0.5u l=51.37u
Xr138 n137 n138 bn_b rhigh w=0.5u l=51.37u
Xr139 n138 n139 bn_b rhigh w=0.5u l=51.37u
Xr140 n139 n140 bn_b rhigh w=0.5u l=51.37u
Xr141 n140 n141 bn_b rhigh w=0.5u l=51.37u
Xr142 n141 n142 bn_b rhigh w=0.5u l=51.37u
Xr143 n142 n143 bn_b rhigh w=0.5u l=51.37u
Xr144 n143 n144 bn_b rhigh w=0.5u l=51.37u
Xr145 n144 n145 bn_b rhigh w=0.5u l=51.37u
Xr146 n145 n146 bn_b rhigh w=0.5u l=51.37u
Xr147 n146 n147 bn_b rhigh w=0.5u l=51.37u
Xr148 n147 n148 bn_b rhigh w=0.5u l=51.37u
Xr149 n148 n149 bn_b rhigh w=0.5u l=51.37u
Xr150 n149 b bn_b rhigh w=0.5u l=51.37u
.ends
