* Written by tools/gen_dac.py; edit the generator, not this file
.subckt sar_dac vdd vss top d8 d7 d6 d5 d4 d3 d2 d1 d0
* DRIVERS, PLATE = NOT D
XMN8 plate8 d8 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ 1.5x min, 192 Cu load
XMP8 plate8 d8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ 3x min, 192 Cu load
XMN7 plate7 d7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min, 112 Cu load
XMP7 plate7 d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x min, 112 Cu load
XMN6 plate6 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min, 60 Cu load
XMP6 plate6 d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min, 60 Cu load
XMN5 plate5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min, light load
XMP5 plate5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min, light load
XMN4 plate4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min, light load
XMP4 plate4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min, light load
XMN3 plate3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min, light load
XMP3 plate3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min, light load
XMN2 plate2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min, light load
XMP2 plate2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min, light load
XMN1 plate1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min, light load
XMP1 plate1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min, light load
XMN0 plate0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min, light load
XMP0 plate0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min, light load
* BIT 8, 256 UNITS
XC8_0 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_1 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_2 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_3 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_4 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_5 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_6 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_7 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_8 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_9 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_10 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_11 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_12 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_13 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_14 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_15 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_16 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_17 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_18 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_19 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_20 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_21 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_22 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_23 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_24 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_25 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_26 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_27 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_28 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_29 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_30 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_31 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_32 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_33 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_34 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_35 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_36 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_37 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_38 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_39 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_40 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_41 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_42 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_43 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_44 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_45 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_46 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_47 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_48 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_49 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_50 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_51 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_52 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_53 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_54 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_55 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_56 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_57 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_58 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_59 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_60 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_61 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_62 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_63 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_64 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_65 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_66 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_67 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_68 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_69 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_70 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_71 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_72 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_73 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_74 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_75 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_76 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_77 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_78 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_79 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_80 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_81 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_82 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_83 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_84 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_85 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_86 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_87 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_88 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_89 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_90 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_91 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_92 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_93 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_94 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_95 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_96 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_97 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_98 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_99 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_100 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_101 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_102 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_103 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_104 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_105 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_106 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_107 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_108 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_109 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_110 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_111 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_112 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_113 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_114 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_115 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_116 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_117 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_118 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_119 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_120 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_121 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_122 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_123 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_124 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_125 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_126 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_127 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_128 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_129 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_130 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_131 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_132 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_133 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_134 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_135 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_136 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_137 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_138 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_139 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_140 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_141 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_142 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_143 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_144 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_145 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_146 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_147 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_148 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_149 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_150 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_151 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_152 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_153 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_154 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_155 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_156 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_157 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_158 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_159 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_160 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_161 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_162 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_163 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_164 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_165 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_166 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_167 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_168 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_169 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_170 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_171 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_172 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_173 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_174 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_175 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_176 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_177 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_178 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_179 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_180 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_181 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_182 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_183 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_184 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_185 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_186 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_187 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_188 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_189 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_190 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_191 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_192 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_193 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_194 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_195 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_196 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_197 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_198 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_199 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_200 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_201 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_202 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_203 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_204 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_205 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_206 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_207 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_208 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_209 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_210 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_211 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_212 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_213 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_214 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_215 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_216 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_217 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_218 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_219 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_220 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_221 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_222 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_223 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_224 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_225 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_226 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_227 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_228 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_229 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_230 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_231 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_232 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_233 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_234 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_235 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_236 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_237 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_238 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_239 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_240 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_241 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_242 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_243 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_244 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_245 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_246 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_247 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_248 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_249 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_250 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_251 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_252 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_253 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_254 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8_255 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* BIT 7, 128 UNITS
XC7_0 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_1 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_2 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_3 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_4 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_5 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_6 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_7 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_8 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_9 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_10 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_11 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_12 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_13 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_14 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_15 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_16 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_17 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_18 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_19 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_20 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_21 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_22 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_23 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_24 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_25 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_26 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_27 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_28 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_29 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_30 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_31 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_32 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_33 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_34 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_35 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_36 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_37 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_38 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_39 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_40 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_41 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_42 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_43 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_44 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_45 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_46 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_47 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_48 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_49 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_50 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_51 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_52 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_53 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_54 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_55 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_56 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_57 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_58 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_59 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_60 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_61 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_62 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_63 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_64 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_65 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_66 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_67 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_68 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_69 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_70 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_71 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_72 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_73 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_74 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_75 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_76 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_77 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_78 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_79 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_80 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_81 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_82 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_83 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_84 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_85 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_86 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_87 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_88 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_89 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_90 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_91 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_92 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_93 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_94 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_95 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_96 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_97 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_98 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_99 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_100 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_101 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_102 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_103 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_104 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_105 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_106 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_107 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_108 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_109 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_110 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_111 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_112 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_113 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_114 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_115 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_116 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_117 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_118 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_119 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_120 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_121 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_122 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_123 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_124 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_125 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_126 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7_127 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* BIT 6, 64 UNITS
XC6_0 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_1 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_2 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_3 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_4 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_5 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_6 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_7 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_8 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_9 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_10 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_11 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_12 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_13 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_14 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_15 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_16 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_17 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_18 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_19 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_20 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_21 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_22 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_23 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_24 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_25 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_26 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_27 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_28 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_29 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_30 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_31 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_32 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_33 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_34 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_35 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_36 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_37 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_38 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_39 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_40 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_41 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_42 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_43 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_44 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_45 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_46 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_47 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_48 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_49 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_50 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_51 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_52 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_53 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_54 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_55 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_56 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_57 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_58 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_59 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_60 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_61 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_62 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6_63 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* BIT 5, 32 UNITS
XC5_0 top plate5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_1 top plate5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_2 top plate5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_3 top plate5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_4 top plate5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_5 top plate5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_6 top plate5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_7 top plate5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_8 top plate5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_9 top plate5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_10 top plate5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_11 top plate5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_12 top plate5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_13 top plate5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_14 top plate5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_15 top plate5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_16 top plate5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_17 top plate5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_18 top plate5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_19 top plate5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_20 top plate5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_21 top plate5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_22 top plate5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_23 top plate5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_24 top plate5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_25 top plate5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_26 top plate5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_27 top plate5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_28 top plate5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_29 top plate5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_30 top plate5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5_31 top plate5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* BIT 4, 16 UNITS
XC4_0 top plate4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC4_1 top plate4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC4_2 top plate4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC4_3 top plate4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC4_4 top plate4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC4_5 top plate4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC4_6 top plate4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC4_7 top plate4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC4_8 top plate4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC4_9 top plate4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC4_10 top plate4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC4_11 top plate4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC4_12 top plate4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC4_13 top plate4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC4_14 top plate4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC4_15 top plate4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* BIT 3, 8 UNITS
XC3_0 top plate3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC3_1 top plate3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC3_2 top plate3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC3_3 top plate3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC3_4 top plate3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC3_5 top plate3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC3_6 top plate3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC3_7 top plate3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* BIT 2, 4 UNITS
XC2_0 top plate2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC2_1 top plate2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC2_2 top plate2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC2_3 top plate2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* BIT 1, 2 UNITS
XC1_0 top plate1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC1_1 top plate1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* BIT 0, 1 UNIT
XC0_0 top plate0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* DUMMY, 1 UNIT
XCD top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* RING, 100 UNITS
XCR_0 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_1 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_2 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_3 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_4 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_5 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_6 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_7 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_8 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_9 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_10 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_11 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_12 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_13 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_14 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_15 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_16 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_17 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_18 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_19 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_20 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_21 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_22 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_23 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_24 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_25 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_26 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_27 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_28 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_29 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_30 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_31 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_32 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_33 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_34 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_35 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_36 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_37 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_38 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_39 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_40 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_41 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_42 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_43 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_44 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_45 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_46 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_47 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_48 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_49 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_50 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_51 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_52 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_53 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_54 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_55 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_56 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_57 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_58 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_59 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_60 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_61 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_62 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_63 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_64 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_65 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_66 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_67 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_68 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_69 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_70 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_71 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_72 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_73 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_74 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_75 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_76 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_77 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_78 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_79 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_80 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_81 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_82 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_83 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_84 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_85 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_86 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_87 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_88 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_89 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_90 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_91 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_92 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_93 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_94 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_95 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_96 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_97 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_98 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR_99 top vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* SHUNT STRIPS, 52 + 1
XCS_0 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_1 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_2 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_3 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_4 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_5 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_6 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_7 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_8 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_9 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_10 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_11 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_12 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_13 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_14 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_15 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_16 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_17 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_18 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_19 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_20 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_21 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_22 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_23 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_24 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_25 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_26 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_27 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_28 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_29 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_30 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_31 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_32 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_33 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_34 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_35 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_36 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_37 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_38 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_39 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_40 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_41 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_42 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_43 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_44 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_45 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_46 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_47 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_48 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_49 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_50 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCS_51 top vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCT top vss sky130_fd_pr__cap_mim_m3_1 w=1.55 l=21
.ends
