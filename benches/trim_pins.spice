* trim pins of the converter benches, one code parameter per comparator (32 is zero trim)
.param trim1=32 trim2=32 trim3=32 trim4=32 trim5=32 trim6=32 trim7=32 trim8=32 trim9=32 trim10=32 trim11=32 trim12=32 trim13=32 trim14=32 trim15=32
Vtrim1_5 trim1_5 0 {vdd*(floor(trim1/32)-2*floor(trim1/64))}
Vtrim1_4 trim1_4 0 {vdd*(floor(trim1/16)-2*floor(trim1/32))}
Vtrim1_3 trim1_3 0 {vdd*(floor(trim1/8)-2*floor(trim1/16))}
Vtrim1_2 trim1_2 0 {vdd*(floor(trim1/4)-2*floor(trim1/8))}
Vtrim1_1 trim1_1 0 {vdd*(floor(trim1/2)-2*floor(trim1/4))}
Vtrim1_0 trim1_0 0 {vdd*(floor(trim1/1)-2*floor(trim1/2))}
Vtrim2_5 trim2_5 0 {vdd*(floor(trim2/32)-2*floor(trim2/64))}
Vtrim2_4 trim2_4 0 {vdd*(floor(trim2/16)-2*floor(trim2/32))}
Vtrim2_3 trim2_3 0 {vdd*(floor(trim2/8)-2*floor(trim2/16))}
Vtrim2_2 trim2_2 0 {vdd*(floor(trim2/4)-2*floor(trim2/8))}
Vtrim2_1 trim2_1 0 {vdd*(floor(trim2/2)-2*floor(trim2/4))}
Vtrim2_0 trim2_0 0 {vdd*(floor(trim2/1)-2*floor(trim2/2))}
Vtrim3_5 trim3_5 0 {vdd*(floor(trim3/32)-2*floor(trim3/64))}
Vtrim3_4 trim3_4 0 {vdd*(floor(trim3/16)-2*floor(trim3/32))}
Vtrim3_3 trim3_3 0 {vdd*(floor(trim3/8)-2*floor(trim3/16))}
Vtrim3_2 trim3_2 0 {vdd*(floor(trim3/4)-2*floor(trim3/8))}
Vtrim3_1 trim3_1 0 {vdd*(floor(trim3/2)-2*floor(trim3/4))}
Vtrim3_0 trim3_0 0 {vdd*(floor(trim3/1)-2*floor(trim3/2))}
Vtrim4_5 trim4_5 0 {vdd*(floor(trim4/32)-2*floor(trim4/64))}
Vtrim4_4 trim4_4 0 {vdd*(floor(trim4/16)-2*floor(trim4/32))}
Vtrim4_3 trim4_3 0 {vdd*(floor(trim4/8)-2*floor(trim4/16))}
Vtrim4_2 trim4_2 0 {vdd*(floor(trim4/4)-2*floor(trim4/8))}
Vtrim4_1 trim4_1 0 {vdd*(floor(trim4/2)-2*floor(trim4/4))}
Vtrim4_0 trim4_0 0 {vdd*(floor(trim4/1)-2*floor(trim4/2))}
Vtrim5_5 trim5_5 0 {vdd*(floor(trim5/32)-2*floor(trim5/64))}
Vtrim5_4 trim5_4 0 {vdd*(floor(trim5/16)-2*floor(trim5/32))}
Vtrim5_3 trim5_3 0 {vdd*(floor(trim5/8)-2*floor(trim5/16))}
Vtrim5_2 trim5_2 0 {vdd*(floor(trim5/4)-2*floor(trim5/8))}
Vtrim5_1 trim5_1 0 {vdd*(floor(trim5/2)-2*floor(trim5/4))}
Vtrim5_0 trim5_0 0 {vdd*(floor(trim5/1)-2*floor(trim5/2))}
Vtrim6_5 trim6_5 0 {vdd*(floor(trim6/32)-2*floor(trim6/64))}
Vtrim6_4 trim6_4 0 {vdd*(floor(trim6/16)-2*floor(trim6/32))}
Vtrim6_3 trim6_3 0 {vdd*(floor(trim6/8)-2*floor(trim6/16))}
Vtrim6_2 trim6_2 0 {vdd*(floor(trim6/4)-2*floor(trim6/8))}
Vtrim6_1 trim6_1 0 {vdd*(floor(trim6/2)-2*floor(trim6/4))}
Vtrim6_0 trim6_0 0 {vdd*(floor(trim6/1)-2*floor(trim6/2))}
Vtrim7_5 trim7_5 0 {vdd*(floor(trim7/32)-2*floor(trim7/64))}
Vtrim7_4 trim7_4 0 {vdd*(floor(trim7/16)-2*floor(trim7/32))}
Vtrim7_3 trim7_3 0 {vdd*(floor(trim7/8)-2*floor(trim7/16))}
Vtrim7_2 trim7_2 0 {vdd*(floor(trim7/4)-2*floor(trim7/8))}
Vtrim7_1 trim7_1 0 {vdd*(floor(trim7/2)-2*floor(trim7/4))}
Vtrim7_0 trim7_0 0 {vdd*(floor(trim7/1)-2*floor(trim7/2))}
Vtrim8_5 trim8_5 0 {vdd*(floor(trim8/32)-2*floor(trim8/64))}
Vtrim8_4 trim8_4 0 {vdd*(floor(trim8/16)-2*floor(trim8/32))}
Vtrim8_3 trim8_3 0 {vdd*(floor(trim8/8)-2*floor(trim8/16))}
Vtrim8_2 trim8_2 0 {vdd*(floor(trim8/4)-2*floor(trim8/8))}
Vtrim8_1 trim8_1 0 {vdd*(floor(trim8/2)-2*floor(trim8/4))}
Vtrim8_0 trim8_0 0 {vdd*(floor(trim8/1)-2*floor(trim8/2))}
Vtrim9_5 trim9_5 0 {vdd*(floor(trim9/32)-2*floor(trim9/64))}
Vtrim9_4 trim9_4 0 {vdd*(floor(trim9/16)-2*floor(trim9/32))}
Vtrim9_3 trim9_3 0 {vdd*(floor(trim9/8)-2*floor(trim9/16))}
Vtrim9_2 trim9_2 0 {vdd*(floor(trim9/4)-2*floor(trim9/8))}
Vtrim9_1 trim9_1 0 {vdd*(floor(trim9/2)-2*floor(trim9/4))}
Vtrim9_0 trim9_0 0 {vdd*(floor(trim9/1)-2*floor(trim9/2))}
Vtrim10_5 trim10_5 0 {vdd*(floor(trim10/32)-2*floor(trim10/64))}
Vtrim10_4 trim10_4 0 {vdd*(floor(trim10/16)-2*floor(trim10/32))}
Vtrim10_3 trim10_3 0 {vdd*(floor(trim10/8)-2*floor(trim10/16))}
Vtrim10_2 trim10_2 0 {vdd*(floor(trim10/4)-2*floor(trim10/8))}
Vtrim10_1 trim10_1 0 {vdd*(floor(trim10/2)-2*floor(trim10/4))}
Vtrim10_0 trim10_0 0 {vdd*(floor(trim10/1)-2*floor(trim10/2))}
Vtrim11_5 trim11_5 0 {vdd*(floor(trim11/32)-2*floor(trim11/64))}
Vtrim11_4 trim11_4 0 {vdd*(floor(trim11/16)-2*floor(trim11/32))}
Vtrim11_3 trim11_3 0 {vdd*(floor(trim11/8)-2*floor(trim11/16))}
Vtrim11_2 trim11_2 0 {vdd*(floor(trim11/4)-2*floor(trim11/8))}
Vtrim11_1 trim11_1 0 {vdd*(floor(trim11/2)-2*floor(trim11/4))}
Vtrim11_0 trim11_0 0 {vdd*(floor(trim11/1)-2*floor(trim11/2))}
Vtrim12_5 trim12_5 0 {vdd*(floor(trim12/32)-2*floor(trim12/64))}
Vtrim12_4 trim12_4 0 {vdd*(floor(trim12/16)-2*floor(trim12/32))}
Vtrim12_3 trim12_3 0 {vdd*(floor(trim12/8)-2*floor(trim12/16))}
Vtrim12_2 trim12_2 0 {vdd*(floor(trim12/4)-2*floor(trim12/8))}
Vtrim12_1 trim12_1 0 {vdd*(floor(trim12/2)-2*floor(trim12/4))}
Vtrim12_0 trim12_0 0 {vdd*(floor(trim12/1)-2*floor(trim12/2))}
Vtrim13_5 trim13_5 0 {vdd*(floor(trim13/32)-2*floor(trim13/64))}
Vtrim13_4 trim13_4 0 {vdd*(floor(trim13/16)-2*floor(trim13/32))}
Vtrim13_3 trim13_3 0 {vdd*(floor(trim13/8)-2*floor(trim13/16))}
Vtrim13_2 trim13_2 0 {vdd*(floor(trim13/4)-2*floor(trim13/8))}
Vtrim13_1 trim13_1 0 {vdd*(floor(trim13/2)-2*floor(trim13/4))}
Vtrim13_0 trim13_0 0 {vdd*(floor(trim13/1)-2*floor(trim13/2))}
Vtrim14_5 trim14_5 0 {vdd*(floor(trim14/32)-2*floor(trim14/64))}
Vtrim14_4 trim14_4 0 {vdd*(floor(trim14/16)-2*floor(trim14/32))}
Vtrim14_3 trim14_3 0 {vdd*(floor(trim14/8)-2*floor(trim14/16))}
Vtrim14_2 trim14_2 0 {vdd*(floor(trim14/4)-2*floor(trim14/8))}
Vtrim14_1 trim14_1 0 {vdd*(floor(trim14/2)-2*floor(trim14/4))}
Vtrim14_0 trim14_0 0 {vdd*(floor(trim14/1)-2*floor(trim14/2))}
Vtrim15_5 trim15_5 0 {vdd*(floor(trim15/32)-2*floor(trim15/64))}
Vtrim15_4 trim15_4 0 {vdd*(floor(trim15/16)-2*floor(trim15/32))}
Vtrim15_3 trim15_3 0 {vdd*(floor(trim15/8)-2*floor(trim15/16))}
Vtrim15_2 trim15_2 0 {vdd*(floor(trim15/4)-2*floor(trim15/8))}
Vtrim15_1 trim15_1 0 {vdd*(floor(trim15/2)-2*floor(trim15/4))}
Vtrim15_0 trim15_0 0 {vdd*(floor(trim15/1)-2*floor(trim15/2))}
