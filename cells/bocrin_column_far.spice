* Bocrin farthest column, the one drawn in layout

.subckt bocrin_column_far WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WRL0 WRL1 WRL2 WRL3 WRL4 WRL5 WRL6 WRL7 WRL8 WRL9 WRL10 WRL11 WRL12 WRL13 WRL14 WRL15
+ PRE_N RPRE_N WEN DATA DATA_N SO BL BLB BRL VDD VGND VSS
xcolumn WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WRL0 WRL1 WRL2 WRL3 WRL4 WRL5 WRL6 WRL7 WRL8 WRL9 WRL10 WRL11 WRL12 WRL13 WRL14 WRL15
+ PRE_N RPRE_N WEN DATA DATA_N SO BL BLB BRL VDD VGND VSS bocrin_column
.ends bocrin_column_far
