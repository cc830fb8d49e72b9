* Window string: rhigh units across VDD with taps at 0.985 and 0.970

.subckt wstring VDD T985 T970 VSS

* 200 units of 225 kohm, 45 Mohm in all. 200 is the smallest count that puts both taps on
* unit boundaries (3 and 6 units below VDD), so the tap ratios depend only on matching.
* Minimum width keeps the string small. Unit mismatch matters little here because only 3 of the
* 200 units sit above T985.
xunit1 VDD n1 VSS rhigh w=0.5u l=69.4u b=0
xunit2 n1 n2 VSS rhigh w=0.5u l=69.4u b=0
xunit3 n2 T985 VSS rhigh w=0.5u l=69.4u b=0
xunit4 T985 n4 VSS rhigh w=0.5u l=69.4u b=0
xunit5 n4 n5 VSS rhigh w=0.5u l=69.4u b=0
xunit6 n5 T970 VSS rhigh w=0.5u l=69.4u b=0
xunit7 T970 n7 VSS rhigh w=0.5u l=69.4u b=0
xunit8 n7 n8 VSS rhigh w=0.5u l=69.4u b=0
xunit9 n8 n9 VSS rhigh w=0.5u l=69.4u b=0
xunit10 n9 n10 VSS rhigh w=0.5u l=69.4u b=0
xunit11 n10 n11 VSS rhigh w=0.5u l=69.4u b=0
xunit12 n11 n12 VSS rhigh w=0.5u l=69.4u b=0
xunit13 n12 n13 VSS rhigh w=0.5u l=69.4u b=0
xunit14 n13 n14 VSS rhigh w=0.5u l=69.4u b=0
xunit15 n14 n15 VSS rhigh w=0.5u l=69.4u b=0
xunit16 n15 n16 VSS rhigh w=0.5u l=69.4u b=0
xunit17 n16 n17 VSS rhigh w=0.5u l=69.4u b=0
xunit18 n17 n18 VSS rhigh w=0.5u l=69.4u b=0
xunit19 n18 n19 VSS rhigh w=0.5u l=69.4u b=0
xunit20 n19 n20 VSS rhigh w=0.5u l=69.4u b=0
xunit21 n20 n21 VSS rhigh w=0.5u l=69.4u b=0
xunit22 n21 n22 VSS rhigh w=0.5u l=69.4u b=0
xunit23 n22 n23 VSS rhigh w=0.5u l=69.4u b=0
xunit24 n23 n24 VSS rhigh w=0.5u l=69.4u b=0
xunit25 n24 n25 VSS rhigh w=0.5u l=69.4u b=0
xunit26 n25 n26 VSS rhigh w=0.5u l=69.4u b=0
xunit27 n26 n27 VSS rhigh w=0.5u l=69.4u b=0
xunit28 n27 n28 VSS rhigh w=0.5u l=69.4u b=0
xunit29 n28 n29 VSS rhigh w=0.5u l=69.4u b=0
xunit30 n29 n30 VSS rhigh w=0.5u l=69.4u b=0
xunit31 n30 n31 VSS rhigh w=0.5u l=69.4u b=0
xunit32 n31 n32 VSS rhigh w=0.5u l=69.4u b=0
xunit33 n32 n33 VSS rhigh w=0.5u l=69.4u b=0
xunit34 n33 n34 VSS rhigh w=0.5u l=69.4u b=0
xunit35 n34 n35 VSS rhigh w=0.5u l=69.4u b=0
xunit36 n35 n36 VSS rhigh w=0.5u l=69.4u b=0
xunit37 n36 n37 VSS rhigh w=0.5u l=69.4u b=0
xunit38 n37 n38 VSS rhigh w=0.5u l=69.4u b=0
xunit39 n38 n39 VSS rhigh w=0.5u l=69.4u b=0
xunit40 n39 n40 VSS rhigh w=0.5u l=69.4u b=0
xunit41 n40 n41 VSS rhigh w=0.5u l=69.4u b=0
xunit42 n41 n42 VSS rhigh w=0.5u l=69.4u b=0
xunit43 n42 n43 VSS rhigh w=0.5u l=69.4u b=0
xunit44 n43 n44 VSS rhigh w=0.5u l=69.4u b=0
xunit45 n44 n45 VSS rhigh w=0.5u l=69.4u b=0
xunit46 n45 n46 VSS rhigh w=0.5u l=69.4u b=0
xunit47 n46 n47 VSS rhigh w=0.5u l=69.4u b=0
xunit48 n47 n48 VSS rhigh w=0.5u l=69.4u b=0
xunit49 n48 n49 VSS rhigh w=0.5u l=69.4u b=0
xunit50 n49 n50 VSS rhigh w=0.5u l=69.4u b=0
xunit51 n50 n51 VSS rhigh w=0.5u l=69.4u b=0
xunit52 n51 n52 VSS rhigh w=0.5u l=69.4u b=0
xunit53 n52 n53 VSS rhigh w=0.5u l=69.4u b=0
xunit54 n53 n54 VSS rhigh w=0.5u l=69.4u b=0
xunit55 n54 n55 VSS rhigh w=0.5u l=69.4u b=0
xunit56 n55 n56 VSS rhigh w=0.5u l=69.4u b=0
xunit57 n56 n57 VSS rhigh w=0.5u l=69.4u b=0
xunit58 n57 n58 VSS rhigh w=0.5u l=69.4u b=0
xunit59 n58 n59 VSS rhigh w=0.5u l=69.4u b=0
xunit60 n59 n60 VSS rhigh w=0.5u l=69.4u b=0
xunit61 n60 n61 VSS rhigh w=0.5u l=69.4u b=0
xunit62 n61 n62 VSS rhigh w=0.5u l=69.4u b=0
xunit63 n62 n63 VSS rhigh w=0.5u l=69.4u b=0
xunit64 n63 n64 VSS rhigh w=0.5u l=69.4u b=0
xunit65 n64 n65 VSS rhigh w=0.5u l=69.4u b=0
xunit66 n65 n66 VSS rhigh w=0.5u l=69.4u b=0
xunit67 n66 n67 VSS rhigh w=0.5u l=69.4u b=0
xunit68 n67 n68 VSS rhigh w=0.5u l=69.4u b=0
xunit69 n68 n69 VSS rhigh w=0.5u l=69.4u b=0
xunit70 n69 n70 VSS rhigh w=0.5u l=69.4u b=0
xunit71 n70 n71 VSS rhigh w=0.5u l=69.4u b=0
xunit72 n71 n72 VSS rhigh w=0.5u l=69.4u b=0
xunit73 n72 n73 VSS rhigh w=0.5u l=69.4u b=0
xunit74 n73 n74 VSS rhigh w=0.5u l=69.4u b=0
xunit75 n74 n75 VSS rhigh w=0.5u l=69.4u b=0
xunit76 n75 n76 VSS rhigh w=0.5u l=69.4u b=0
xunit77 n76 n77 VSS rhigh w=0.5u l=69.4u b=0
xunit78 n77 n78 VSS rhigh w=0.5u l=69.4u b=0
xunit79 n78 n79 VSS rhigh w=0.5u l=69.4u b=0
xunit80 n79 n80 VSS rhigh w=0.5u l=69.4u b=0
xunit81 n80 n81 VSS rhigh w=0.5u l=69.4u b=0
xunit82 n81 n82 VSS rhigh w=0.5u l=69.4u b=0
xunit83 n82 n83 VSS rhigh w=0.5u l=69.4u b=0
xunit84 n83 n84 VSS rhigh w=0.5u l=69.4u b=0
xunit85 n84 n85 VSS rhigh w=0.5u l=69.4u b=0
xunit86 n85 n86 VSS rhigh w=0.5u l=69.4u b=0
xunit87 n86 n87 VSS rhigh w=0.5u l=69.4u b=0
xunit88 n87 n88 VSS rhigh w=0.5u l=69.4u b=0
xunit89 n88 n89 VSS rhigh w=0.5u l=69.4u b=0
xunit90 n89 n90 VSS rhigh w=0.5u l=69.4u b=0
xunit91 n90 n91 VSS rhigh w=0.5u l=69.4u b=0
xunit92 n91 n92 VSS rhigh w=0.5u l=69.4u b=0
xunit93 n92 n93 VSS rhigh w=0.5u l=69.4u b=0
xunit94 n93 n94 VSS rhigh w=0.5u l=69.4u b=0
xunit95 n94 n95 VSS rhigh w=0.5u l=69.4u b=0
xunit96 n95 n96 VSS rhigh w=0.5u l=69.4u b=0
xunit97 n96 n97 VSS rhigh w=0.5u l=69.4u b=0
xunit98 n97 n98 VSS rhigh w=0.5u l=69.4u b=0
xunit99 n98 n99 VSS rhigh w=0.5u l=69.4u b=0
xunit100 n99 n100 VSS rhigh w=0.5u l=69.4u b=0
xunit101 n100 n101 VSS rhigh w=0.5u l=69.4u b=0
xunit102 n101 n102 VSS rhigh w=0.5u l=69.4u b=0
xunit103 n102 n103 VSS rhigh w=0.5u l=69.4u b=0
xunit104 n103 n104 VSS rhigh w=0.5u l=69.4u b=0
xunit105 n104 n105 VSS rhigh w=0.5u l=69.4u b=0
xunit106 n105 n106 VSS rhigh w=0.5u l=69.4u b=0
xunit107 n106 n107 VSS rhigh w=0.5u l=69.4u b=0
xunit108 n107 n108 VSS rhigh w=0.5u l=69.4u b=0
xunit109 n108 n109 VSS rhigh w=0.5u l=69.4u b=0
xunit110 n109 n110 VSS rhigh w=0.5u l=69.4u b=0
xunit111 n110 n111 VSS rhigh w=0.5u l=69.4u b=0
xunit112 n111 n112 VSS rhigh w=0.5u l=69.4u b=0
xunit113 n112 n113 VSS rhigh w=0.5u l=69.4u b=0
xunit114 n113 n114 VSS rhigh w=0.5u l=69.4u b=0
xunit115 n114 n115 VSS rhigh w=0.5u l=69.4u b=0
xunit116 n115 n116 VSS rhigh w=0.5u l=69.4u b=0
xunit117 n116 n117 VSS rhigh w=0.5u l=69.4u b=0
xunit118 n117 n118 VSS rhigh w=0.5u l=69.4u b=0
xunit119 n118 n119 VSS rhigh w=0.5u l=69.4u b=0
xunit120 n119 n120 VSS rhigh w=0.5u l=69.4u b=0
xunit121 n120 n121 VSS rhigh w=0.5u l=69.4u b=0
xunit122 n121 n122 VSS rhigh w=0.5u l=69.4u b=0
xunit123 n122 n123 VSS rhigh w=0.5u l=69.4u b=0
xunit124 n123 n124 VSS rhigh w=0.5u l=69.4u b=0
xunit125 n124 n125 VSS rhigh w=0.5u l=69.4u b=0
xunit126 n125 n126 VSS rhigh w=0.5u l=69.4u b=0
xunit127 n126 n127 VSS rhigh w=0.5u l=69.4u b=0
xunit128 n127 n128 VSS rhigh w=0.5u l=69.4u b=0
xunit129 n128 n129 VSS rhigh w=0.5u l=69.4u b=0
xunit130 n129 n130 VSS rhigh w=0.5u l=69.4u b=0
xunit131 n130 n131 VSS rhigh w=0.5u l=69.4u b=0
xunit132 n131 n132 VSS rhigh w=0.5u l=69.4u b=0
xunit133 n132 n133 VSS rhigh w=0.5u l=69.4u b=0
xunit134 n133 n134 VSS rhigh w=0.5u l=69.4u b=0
xunit135 n134 n135 VSS rhigh w=0.5u l=69.4u b=0
xunit136 n135 n136 VSS rhigh w=0.5u l=69.4u b=0
xunit137 n136 n137 VSS rhigh w=0.5u l=69.4u b=0
xunit138 n137 n138 VSS rhigh w=0.5u l=69.4u b=0
xunit139 n138 n139 VSS rhigh w=0.5u l=69.4u b=0
xunit140 n139 n140 VSS rhigh w=0.5u l=69.4u b=0
xunit141 n140 n141 VSS rhigh w=0.5u l=69.4u b=0
xunit142 n141 n142 VSS rhigh w=0.5u l=69.4u b=0
xunit143 n142 n143 VSS rhigh w=0.5u l=69.4u b=0
xunit144 n143 n144 VSS rhigh w=0.5u l=69.4u b=0
xunit145 n144 n145 VSS rhigh w=0.5u l=69.4u b=0
xunit146 n145 n146 VSS rhigh w=0.5u l=69.4u b=0
xunit147 n146 n147 VSS rhigh w=0.5u l=69.4u b=0
xunit148 n147 n148 VSS rhigh w=0.5u l=69.4u b=0
xunit149 n148 n149 VSS rhigh w=0.5u l=69.4u b=0
xunit150 n149 n150 VSS rhigh w=0.5u l=69.4u b=0
xunit151 n150 n151 VSS rhigh w=0.5u l=69.4u b=0
xunit152 n151 n152 VSS rhigh w=0.5u l=69.4u b=0
xunit153 n152 n153 VSS rhigh w=0.5u l=69.4u b=0
xunit154 n153 n154 VSS rhigh w=0.5u l=69.4u b=0
xunit155 n154 n155 VSS rhigh w=0.5u l=69.4u b=0
xunit156 n155 n156 VSS rhigh w=0.5u l=69.4u b=0
xunit157 n156 n157 VSS rhigh w=0.5u l=69.4u b=0
xunit158 n157 n158 VSS rhigh w=0.5u l=69.4u b=0
xunit159 n158 n159 VSS rhigh w=0.5u l=69.4u b=0
xunit160 n159 n160 VSS rhigh w=0.5u l=69.4u b=0
xunit161 n160 n161 VSS rhigh w=0.5u l=69.4u b=0
xunit162 n161 n162 VSS rhigh w=0.5u l=69.4u b=0
xunit163 n162 n163 VSS rhigh w=0.5u l=69.4u b=0
xunit164 n163 n164 VSS rhigh w=0.5u l=69.4u b=0
xunit165 n164 n165 VSS rhigh w=0.5u l=69.4u b=0
xunit166 n165 n166 VSS rhigh w=0.5u l=69.4u b=0
xunit167 n166 n167 VSS rhigh w=0.5u l=69.4u b=0
xunit168 n167 n168 VSS rhigh w=0.5u l=69.4u b=0
xunit169 n168 n169 VSS rhigh w=0.5u l=69.4u b=0
xunit170 n169 n170 VSS rhigh w=0.5u l=69.4u b=0
xunit171 n170 n171 VSS rhigh w=0.5u l=69.4u b=0
xunit172 n171 n172 VSS rhigh w=0.5u l=69.4u b=0
xunit173 n172 n173 VSS rhigh w=0.5u l=69.4u b=0
xunit174 n173 n174 VSS rhigh w=0.5u l=69.4u b=0
xunit175 n174 n175 VSS rhigh w=0.5u l=69.4u b=0
xunit176 n175 n176 VSS rhigh w=0.5u l=69.4u b=0
xunit177 n176 n177 VSS rhigh w=0.5u l=69.4u b=0
xunit178 n177 n178 VSS rhigh w=0.5u l=69.4u b=0
xunit179 n178 n179 VSS rhigh w=0.5u l=69.4u b=0
xunit180 n179 n180 VSS rhigh w=0.5u l=69.4u b=0
xunit181 n180 n181 VSS rhigh w=0.5u l=69.4u b=0
xunit182 n181 n182 VSS rhigh w=0.5u l=69.4u b=0
xunit183 n182 n183 VSS rhigh w=0.5u l=69.4u b=0
xunit184 n183 n184 VSS rhigh w=0.5u l=69.4u b=0
xunit185 n184 n185 VSS rhigh w=0.5u l=69.4u b=0
xunit186 n185 n186 VSS rhigh w=0.5u l=69.4u b=0
xunit187 n186 n187 VSS rhigh w=0.5u l=69.4u b=0
xunit188 n187 n188 VSS rhigh w=0.5u l=69.4u b=0
xunit189 n188 n189 VSS rhigh w=0.5u l=69.4u b=0
xunit190 n189 n190 VSS rhigh w=0.5u l=69.4u b=0
xunit191 n190 n191 VSS rhigh w=0.5u l=69.4u b=0
xunit192 n191 n192 VSS rhigh w=0.5u l=69.4u b=0
xunit193 n192 n193 VSS rhigh w=0.5u l=69.4u b=0
xunit194 n193 n194 VSS rhigh w=0.5u l=69.4u b=0
xunit195 n194 n195 VSS rhigh w=0.5u l=69.4u b=0
xunit196 n195 n196 VSS rhigh w=0.5u l=69.4u b=0
xunit197 n196 n197 VSS rhigh w=0.5u l=69.4u b=0
xunit198 n197 n198 VSS rhigh w=0.5u l=69.4u b=0
xunit199 n198 n199 VSS rhigh w=0.5u l=69.4u b=0
xunit200 n199 VSS VSS rhigh w=0.5u l=69.4u b=0
.ends wstring
