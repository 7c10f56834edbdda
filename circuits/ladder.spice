.subckt ladder VIN GND VREF RANGE VTOP VMID VBOT

* string of 240 units at 5 mV
* wide units draw about 4 uA from VREF, which the tap settling needs
XR1 N1 GND GND sky130_fd_pr__res_high_po w=1.41 l=4
XR2 N2 N1 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR3 N3 N2 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR4 N4 N3 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR5 N5 N4 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR6 N6 N5 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR7 N7 N6 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR8 N8 N7 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR9 N9 N8 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR10 N10 N9 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR11 N11 N10 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR12 N12 N11 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR13 N13 N12 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR14 N14 N13 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR15 N15 N14 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR16 N16 N15 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR17 N17 N16 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR18 N18 N17 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR19 N19 N18 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR20 N20 N19 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR21 N21 N20 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR22 N22 N21 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR23 N23 N22 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR24 N24 N23 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR25 N25 N24 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR26 N26 N25 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR27 N27 N26 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR28 N28 N27 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR29 N29 N28 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR30 N30 N29 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR31 N31 N30 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR32 N32 N31 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR33 N33 N32 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR34 N34 N33 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR35 N35 N34 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR36 N36 N35 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR37 N37 N36 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR38 N38 N37 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR39 N39 N38 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR40 N40 N39 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR41 N41 N40 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR42 N42 N41 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR43 N43 N42 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR44 N44 N43 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR45 N45 N44 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR46 N46 N45 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR47 N47 N46 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR48 N48 N47 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR49 N49 N48 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR50 N50 N49 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR51 N51 N50 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR52 N52 N51 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR53 N53 N52 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR54 N54 N53 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR55 N55 N54 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR56 N56 N55 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR57 N57 N56 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR58 N58 N57 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR59 N59 N58 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR60 N60 N59 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR61 N61 N60 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR62 N62 N61 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR63 N63 N62 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR64 N64 N63 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR65 N65 N64 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR66 N66 N65 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR67 N67 N66 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR68 N68 N67 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR69 N69 N68 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR70 N70 N69 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR71 N71 N70 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR72 N72 N71 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR73 N73 N72 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR74 N74 N73 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR75 N75 N74 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR76 N76 N75 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR77 N77 N76 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR78 N78 N77 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR79 N79 N78 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR80 N80 N79 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR81 N81 N80 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR82 N82 N81 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR83 N83 N82 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR84 N84 N83 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR85 N85 N84 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR86 N86 N85 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR87 N87 N86 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR88 N88 N87 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR89 N89 N88 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR90 N90 N89 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR91 N91 N90 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR92 N92 N91 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR93 N93 N92 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR94 N94 N93 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR95 N95 N94 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR96 N96 N95 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR97 N97 N96 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR98 N98 N97 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR99 N99 N98 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR100 N100 N99 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR101 N101 N100 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR102 N102 N101 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR103 N103 N102 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR104 N104 N103 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR105 N105 N104 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR106 N106 N105 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR107 N107 N106 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR108 N108 N107 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR109 N109 N108 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR110 N110 N109 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR111 N111 N110 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR112 N112 N111 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR113 T565 N112 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR114 N114 T565 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR115 N115 N114 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR116 N116 N115 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR117 N117 N116 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR118 N118 N117 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR119 N119 N118 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR120 T600 N119 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR121 N121 T600 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR122 N122 N121 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR123 N123 N122 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR124 N124 N123 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR125 N125 N124 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR126 N126 N125 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR127 T635 N126 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR128 N128 T635 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR129 N129 N128 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR130 N130 N129 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR131 N131 N130 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR132 N132 N131 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR133 N133 N132 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR134 N134 N133 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR135 N135 N134 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR136 N136 N135 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR137 N137 N136 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR138 N138 N137 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR139 N139 N138 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR140 N140 N139 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR141 N141 N140 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR142 N142 N141 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR143 T715 N142 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR144 N144 T715 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR145 N145 N144 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR146 N146 N145 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR147 N147 N146 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR148 N148 N147 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR149 N149 N148 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR150 T750 N149 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR151 N151 T750 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR152 N152 N151 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR153 N153 N152 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR154 N154 N153 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR155 N155 N154 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR156 N156 N155 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR157 T785 N156 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR158 N158 T785 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR159 N159 N158 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR160 N160 N159 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR161 N161 N160 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR162 N162 N161 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR163 N163 N162 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR164 N164 N163 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR165 N165 N164 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR166 N166 N165 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR167 N167 N166 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR168 N168 N167 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR169 N169 N168 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR170 N170 N169 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR171 N171 N170 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR172 N172 N171 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR173 N173 N172 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR174 N174 N173 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR175 N175 N174 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR176 N176 N175 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR177 N177 N176 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR178 N178 N177 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR179 N179 N178 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR180 N180 N179 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR181 N181 N180 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR182 N182 N181 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR183 N183 N182 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR184 N184 N183 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR185 N185 N184 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR186 N186 N185 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR187 N187 N186 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR188 N188 N187 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR189 N189 N188 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR190 N190 N189 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR191 N191 N190 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR192 N192 N191 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR193 N193 N192 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR194 N194 N193 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR195 N195 N194 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR196 N196 N195 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR197 N197 N196 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR198 N198 N197 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR199 N199 N198 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR200 N200 N199 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR201 N201 N200 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR202 N202 N201 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR203 N203 N202 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR204 N204 N203 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR205 N205 N204 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR206 N206 N205 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR207 N207 N206 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR208 N208 N207 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR209 N209 N208 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR210 N210 N209 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR211 N211 N210 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR212 N212 N211 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR213 N213 N212 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR214 N214 N213 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR215 N215 N214 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR216 N216 N215 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR217 N217 N216 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR218 N218 N217 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR219 N219 N218 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR220 N220 N219 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR221 N221 N220 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR222 N222 N221 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR223 N223 N222 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR224 N224 N223 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR225 N225 N224 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR226 N226 N225 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR227 N227 N226 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR228 N228 N227 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR229 N229 N228 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR230 N230 N229 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR231 N231 N230 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR232 N232 N231 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR233 N233 N232 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR234 N234 N233 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR235 N235 N234 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR236 N236 N235 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR237 N237 N236 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR238 N238 N237 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR239 N239 N238 GND sky130_fd_pr__res_high_po w=1.41 l=4
XR240 VREF N239 GND sky130_fd_pr__res_high_po w=1.41 l=4

* range select
XRN RANGEB RANGE GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP RANGEB RANGE VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* transmission gates, lvt for drive at 785 mV from 1.62 V
XNVTOPH T785 RANGE VTOP GND sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPVTOPH T785 RANGEB VTOP VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNVTOPL T635 RANGEB VTOP GND sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPVTOPL T635 RANGE VTOP VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNVMIDH T750 RANGE VMID GND sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPVMIDH T750 RANGEB VMID VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNVMIDL T600 RANGEB VMID GND sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPVMIDL T600 RANGE VMID VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNVBOTH T715 RANGE VBOT GND sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPVBOTH T715 RANGEB VBOT VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNVBOTL T565 RANGEB VBOT GND sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPVBOTL T565 RANGE VBOT VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* plate driver, VREF when RANGE is high
XDP PLATE RANGEB VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN PLATE RANGEB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* decoupling as a capacitive copy of the string, so a VREF step lands on the
* right level at once and the taps need not recharge through the string
* units of 10 fF: to VREF as the low range, to PLATE the range difference, rest to GND
* less the comparator inputs and the string's own capacitance (22, 16 and 15 units at tt)
XCVTOPR VTOP VREF sky130_fd_pr__cap_mim_m3_1 w=20 l=31.364
XCVTOPP VTOP PLATE sky130_fd_pr__cap_mim_m3_1 w=20 l=7.294
XCVTOPG VTOP GND sky130_fd_pr__cap_mim_m3_1 w=20 l=14.987
XCVMIDR VMID VREF sky130_fd_pr__cap_mim_m3_1 w=20 l=29.627
XCVMIDP VMID PLATE sky130_fd_pr__cap_mim_m3_1 w=20 l=7.294
XCVMIDG VMID GND sky130_fd_pr__cap_mim_m3_1 w=20 l=18.212
XCVBOTR VBOT VREF sky130_fd_pr__cap_mim_m3_1 w=20 l=27.890
XCVBOTP VBOT PLATE sky130_fd_pr__cap_mim_m3_1 w=20 l=7.294
XCVBOTG VBOT GND sky130_fd_pr__cap_mim_m3_1 w=20 l=20.197

.ends
