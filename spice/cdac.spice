.subckt cdac TOP B8 B7 B6 B5 B4 B3 B2 B1 B0 VSS

* bit 8, 256 units
xc8_1 TOP B8 cap_cmim w=1.6u l=1.6u $ unit, 4.1 fF with its edge, 0.6% mismatch
xc8_2 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_3 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_4 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_5 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_6 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_7 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_8 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_9 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_10 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_11 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_12 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_13 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_14 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_15 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_16 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_17 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_18 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_19 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_20 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_21 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_22 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_23 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_24 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_25 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_26 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_27 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_28 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_29 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_30 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_31 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_32 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_33 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_34 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_35 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_36 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_37 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_38 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_39 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_40 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_41 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_42 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_43 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_44 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_45 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_46 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_47 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_48 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_49 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_50 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_51 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_52 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_53 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_54 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_55 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_56 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_57 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_58 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_59 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_60 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_61 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_62 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_63 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_64 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_65 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_66 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_67 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_68 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_69 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_70 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_71 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_72 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_73 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_74 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_75 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_76 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_77 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_78 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_79 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_80 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_81 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_82 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_83 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_84 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_85 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_86 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_87 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_88 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_89 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_90 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_91 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_92 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_93 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_94 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_95 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_96 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_97 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_98 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_99 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_100 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_101 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_102 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_103 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_104 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_105 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_106 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_107 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_108 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_109 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_110 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_111 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_112 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_113 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_114 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_115 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_116 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_117 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_118 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_119 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_120 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_121 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_122 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_123 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_124 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_125 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_126 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_127 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_128 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_129 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_130 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_131 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_132 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_133 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_134 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_135 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_136 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_137 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_138 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_139 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_140 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_141 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_142 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_143 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_144 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_145 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_146 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_147 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_148 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_149 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_150 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_151 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_152 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_153 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_154 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_155 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_156 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_157 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_158 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_159 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_160 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_161 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_162 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_163 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_164 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_165 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_166 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_167 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_168 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_169 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_170 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_171 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_172 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_173 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_174 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_175 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_176 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_177 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_178 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_179 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_180 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_181 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_182 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_183 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_184 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_185 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_186 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_187 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_188 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_189 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_190 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_191 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_192 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_193 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_194 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_195 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_196 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_197 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_198 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_199 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_200 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_201 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_202 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_203 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_204 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_205 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_206 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_207 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_208 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_209 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_210 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_211 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_212 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_213 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_214 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_215 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_216 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_217 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_218 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_219 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_220 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_221 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_222 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_223 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_224 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_225 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_226 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_227 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_228 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_229 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_230 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_231 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_232 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_233 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_234 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_235 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_236 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_237 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_238 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_239 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_240 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_241 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_242 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_243 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_244 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_245 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_246 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_247 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_248 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_249 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_250 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_251 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_252 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_253 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_254 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_255 TOP B8 cap_cmim w=1.6u l=1.6u $ unit
xc8_256 TOP B8 cap_cmim w=1.6u l=1.6u $ unit

* bit 7, 128 units
xc7_1 TOP B7 cap_cmim w=1.6u l=1.6u $ unit, 4.1 fF with its edge, 0.6% mismatch
xc7_2 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_3 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_4 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_5 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_6 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_7 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_8 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_9 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_10 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_11 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_12 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_13 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_14 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_15 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_16 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_17 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_18 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_19 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_20 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_21 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_22 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_23 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_24 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_25 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_26 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_27 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_28 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_29 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_30 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_31 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_32 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_33 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_34 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_35 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_36 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_37 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_38 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_39 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_40 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_41 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_42 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_43 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_44 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_45 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_46 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_47 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_48 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_49 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_50 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_51 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_52 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_53 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_54 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_55 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_56 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_57 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_58 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_59 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_60 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_61 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_62 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_63 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_64 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_65 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_66 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_67 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_68 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_69 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_70 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_71 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_72 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_73 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_74 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_75 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_76 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_77 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_78 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_79 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_80 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_81 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_82 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_83 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_84 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_85 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_86 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_87 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_88 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_89 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_90 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_91 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_92 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_93 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_94 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_95 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_96 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_97 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_98 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_99 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_100 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_101 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_102 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_103 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_104 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_105 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_106 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_107 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_108 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_109 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_110 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_111 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_112 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_113 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_114 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_115 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_116 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_117 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_118 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_119 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_120 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_121 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_122 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_123 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_124 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_125 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_126 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_127 TOP B7 cap_cmim w=1.6u l=1.6u $ unit
xc7_128 TOP B7 cap_cmim w=1.6u l=1.6u $ unit

* bit 6, 64 units
xc6_1 TOP B6 cap_cmim w=1.6u l=1.6u $ unit, 4.1 fF with its edge, 0.6% mismatch
xc6_2 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_3 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_4 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_5 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_6 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_7 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_8 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_9 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_10 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_11 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_12 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_13 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_14 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_15 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_16 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_17 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_18 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_19 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_20 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_21 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_22 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_23 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_24 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_25 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_26 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_27 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_28 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_29 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_30 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_31 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_32 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_33 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_34 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_35 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_36 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_37 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_38 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_39 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_40 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_41 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_42 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_43 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_44 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_45 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_46 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_47 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_48 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_49 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_50 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_51 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_52 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_53 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_54 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_55 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_56 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_57 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_58 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_59 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_60 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_61 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_62 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_63 TOP B6 cap_cmim w=1.6u l=1.6u $ unit
xc6_64 TOP B6 cap_cmim w=1.6u l=1.6u $ unit

* bit 5, 32 units
xc5_1 TOP B5 cap_cmim w=1.6u l=1.6u $ unit, 4.1 fF with its edge, 0.6% mismatch
xc5_2 TOP B5 cap_cmim w=1.6u l=1.6u $ unit
xc5_3 TOP B5 cap_cmim w=1.6u l=1.6u $ unit
xc5_4 TOP B5 cap_cmim w=1.6u l=1.6u $ unit
xc5_5 TOP B5 cap_cmim w=1.6u l=1.6u $ unit
xc5_6 TOP B5 cap_cmim w=1.6u l=1.6u $ unit
xc5_7 TOP B5 cap_cmim w=1.6u l=1.6u $ unit
xc5_8 TOP B5 cap_cmim w=1.6u l=1.6u $ unit
xc5_9 TOP B5 cap_cmim w=1.6u l=1.6u $ unit
xc5_10 TOP B5 cap_cmim w=1.6u l=1.6u $ unit
xc5_11 TOP B5 cap_cmim w=1.6u l=1.6u $ unit
xc5_12 TOP B5 cap_cmim w=1.6u l=1.6u $ unit
xc5_13 TOP B5 cap_cmim w=1.6u l=1.6u $ unit
xc5_14 TOP B5 cap_cmim w=1.6u l=1.6u $ unit
xc5_15 TOP B5 cap_cmim w=1.6u l=1.6u $ unit
xc5_16 TOP B5 cap_cmim w=1.6u l=1.6u $ unit
xc5_17 TOP B5 cap_cmim w=1.6u l=1.6u $ unit
xc5_18 TOP B5 cap_cmim w=1.6u l=1.6u $ unit
xc5_19 TOP B5 cap_cmim w=1.6u l=1.6u $ unit
xc5_20 TOP B5 cap_cmim w=1.6u l=1.6u $ unit
xc5_21 TOP B5 cap_cmim w=1.6u l=1.6u $ unit
xc5_22 TOP B5 cap_cmim w=1.6u l=1.6u $ unit
xc5_23 TOP B5 cap_cmim w=1.6u l=1.6u $ unit
xc5_24 TOP B5 cap_cmim w=1.6u l=1.6u $ unit
xc5_25 TOP B5 cap_cmim w=1.6u l=1.6u $ unit
xc5_26 TOP B5 cap_cmim w=1.6u l=1.6u $ unit
xc5_27 TOP B5 cap_cmim w=1.6u l=1.6u $ unit
xc5_28 TOP B5 cap_cmim w=1.6u l=1.6u $ unit
xc5_29 TOP B5 cap_cmim w=1.6u l=1.6u $ unit
xc5_30 TOP B5 cap_cmim w=1.6u l=1.6u $ unit
xc5_31 TOP B5 cap_cmim w=1.6u l=1.6u $ unit
xc5_32 TOP B5 cap_cmim w=1.6u l=1.6u $ unit

* bit 4, 16 units
xc4_1 TOP B4 cap_cmim w=1.6u l=1.6u $ unit, 4.1 fF with its edge, 0.6% mismatch
xc4_2 TOP B4 cap_cmim w=1.6u l=1.6u $ unit
xc4_3 TOP B4 cap_cmim w=1.6u l=1.6u $ unit
xc4_4 TOP B4 cap_cmim w=1.6u l=1.6u $ unit
xc4_5 TOP B4 cap_cmim w=1.6u l=1.6u $ unit
xc4_6 TOP B4 cap_cmim w=1.6u l=1.6u $ unit
xc4_7 TOP B4 cap_cmim w=1.6u l=1.6u $ unit
xc4_8 TOP B4 cap_cmim w=1.6u l=1.6u $ unit
xc4_9 TOP B4 cap_cmim w=1.6u l=1.6u $ unit
xc4_10 TOP B4 cap_cmim w=1.6u l=1.6u $ unit
xc4_11 TOP B4 cap_cmim w=1.6u l=1.6u $ unit
xc4_12 TOP B4 cap_cmim w=1.6u l=1.6u $ unit
xc4_13 TOP B4 cap_cmim w=1.6u l=1.6u $ unit
xc4_14 TOP B4 cap_cmim w=1.6u l=1.6u $ unit
xc4_15 TOP B4 cap_cmim w=1.6u l=1.6u $ unit
xc4_16 TOP B4 cap_cmim w=1.6u l=1.6u $ unit

* bit 3, 8 units
xc3_1 TOP B3 cap_cmim w=1.6u l=1.6u $ unit, 4.1 fF with its edge, 0.6% mismatch
xc3_2 TOP B3 cap_cmim w=1.6u l=1.6u $ unit
xc3_3 TOP B3 cap_cmim w=1.6u l=1.6u $ unit
xc3_4 TOP B3 cap_cmim w=1.6u l=1.6u $ unit
xc3_5 TOP B3 cap_cmim w=1.6u l=1.6u $ unit
xc3_6 TOP B3 cap_cmim w=1.6u l=1.6u $ unit
xc3_7 TOP B3 cap_cmim w=1.6u l=1.6u $ unit
xc3_8 TOP B3 cap_cmim w=1.6u l=1.6u $ unit

* bit 2, 4 units
xc2_1 TOP B2 cap_cmim w=1.6u l=1.6u $ unit, 4.1 fF with its edge, 0.6% mismatch
xc2_2 TOP B2 cap_cmim w=1.6u l=1.6u $ unit
xc2_3 TOP B2 cap_cmim w=1.6u l=1.6u $ unit
xc2_4 TOP B2 cap_cmim w=1.6u l=1.6u $ unit

* bit 1, 2 units
xc1_1 TOP B1 cap_cmim w=1.6u l=1.6u $ unit, 4.1 fF with its edge, 0.6% mismatch
xc1_2 TOP B1 cap_cmim w=1.6u l=1.6u $ unit

* bit 0, 1 units
xc0_1 TOP B0 cap_cmim w=1.6u l=1.6u $ unit, 4.1 fF with its edge, 0.6% mismatch

* dummy
xcd TOP VSS cap_cmim w=1.6u l=1.6u $ unit, makes the array 512 units

* wire estimates
cwt TOP VSS 40f $ wire estimate, top-plate mesh over the array, 2% of it
cw8 B8 VSS 14.8f $ wire estimate, 2 fF route plus 0.05 fF a unit plate
cw7 B7 VSS 8.4f $ wire estimate, 2 fF route plus 0.05 fF a unit plate
cw6 B6 VSS 5.2f $ wire estimate, 2 fF route plus 0.05 fF a unit plate
cw5 B5 VSS 3.6f $ wire estimate, 2 fF route plus 0.05 fF a unit plate
cw4 B4 VSS 2.8f $ wire estimate, 2 fF route plus 0.05 fF a unit plate
cw3 B3 VSS 2.4f $ wire estimate, 2 fF route plus 0.05 fF a unit plate
cw2 B2 VSS 2.2f $ wire estimate, 2 fF route plus 0.05 fF a unit plate
cw1 B1 VSS 2.1f $ wire estimate, 2 fF route plus 0.05 fF a unit plate
cw0 B0 VSS 2.05f $ wire estimate, 2 fF route plus 0.05 fF a unit plate
.ends cdac
