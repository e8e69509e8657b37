* short PWL with repeated corners, for the model records' tests
Iin 0 iin pwl(
+ 0.000000000e+00 0.000000e+00
+ 1.000000000e-06 0.000000e+00
+ 1.000000000e-06 0.000000e+00
+ 1.025000000e-06 5.000000e-06
+ 2.000000000e-06 5.000000e-06
+ 2.000000000e-06 5.000000e-06
+ 3.000000000e-06 0.000000e+00
+ )
