burst test case
iload vout 0 pwl(0 0.0001 2e-05 0.0001 2.1e-05 0.01 4e-05 0.01 4.1e-05 0.0001 6e-05 0.0001 6.1e-05 0.005 8e-05 0.005 8.1e-05 0.0001 0.0001 0.0001 0.000101 0.01 0.00012 0.01 0.000121 0.0001 0.00014 0.0001)
.control
tran 10n 0.00014
wrdata burst.dat v(vout)
.endc
.end
