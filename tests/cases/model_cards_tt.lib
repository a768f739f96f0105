* Model cards fitted at tt by model/fit.py, for tests/test_fit.py
.model kaudro_1p6v_30ma kaudro iload=0.03 vfit=1.6 vg0=0.676767 gm1=1.4334111e-05 tau1=4.6072996e-08 itail=3e-06 ro1=27474463 c1=7.1234326e-13 cin1=1.7801031e-13 cm=6.2248533e-11 gm2=7.8300497e-05 ro2=52088.634 c2=5.1701704e-13 gm3=0.0038396092 i3=0.0004739741 g0=4.7875482e-06 cg0=3.2754032e-12 gs1=1.3623847e-10 cs1=9.5027754e-15 hs1a=3.0467717e-10 hs1b=-5.6519396e-07 hs1c=1.9134249e-06 ts1a=0.00075372363 ts1b=2.0162046e-07 ts1c=6.7206821e-08 gs2=5.9849767e-08 cs2=1.5555889e-14 hs2a=-3.5180095e-09 hs2b=-1.496368e-07 hs2c=5.3332484e-06 ts2a=2.4879267e-05 ts2b=8.6302696e-07 ts2c=1.5163678e-07 gs3=1.6161873e-06 cs3=3.0670335e-12 hs3a=-2.846218e-05 hs3b=5.5167199e-05 hs3c=-0.00010577211 ts3a=4.9997282e-07 ts3b=1.4323945e-07 ts3c=4.7746483e-08 ispec=0.0013735857 vt0=0.58935235 nslope=1.360533 sigma=0.0033207965 a0=1.1119739 a1=0.71346823 mknee=2.1263462 lambda=0.0043610875 cgs0=8.992195e-12 cgs1=8.1459687e-12 cgd0=1.6215619e-12 cgd1=2.1167724e-13 icap=0.0022154366 cdb=7.1180215e-12 r1=40148.658 r2=1784.9414 w3=0.019936975 rtop=19782.225 rbot=9891.0732 ctop=1.1991434e-12 cbot=2.431238e-12 cpo=2.8629275e-14 nwhite=4.4118921e-15 nflicker=1.5553478e-11
--
.model kaudro_3p3v_0ma kaudro iload=0 vfit=3.3 vg0=2.83586 gm1=1.4457278e-05 tau1=4.5764857e-08 itail=3e-06 ro1=27257939 c1=1.1700715e-12 cin1=1.7846473e-13 cm=6.2354264e-11 gm2=6.8626908e-05 ro2=663435.33 c2=2.8181324e-13 gm3=0.00030146118 i3=1.225452e-05 g0=-1.0894801e-07 cg0=2.0099804e-13 gs1=1.0621878e-10 cs1=1.153362e-14 hs1a=8.1115296e-10 hs1b=-5.3939333e-07 hs1c=1.7703819e-06 ts1a=0.0003333747 ts1b=1.6070372e-07 ts1c=5.3567906e-08 gs2=1.5357839e-08 cs2=2.1102955e-14 hs2a=1.0539212e-09 hs2b=-3.4543833e-08 hs2c=2.7997195e-06 ts2a=0.00018043702 ts2b=1.5251849e-06 ts2c=8.8628751e-08 gs3=-1.8783276e-07 cs3=1.8269577e-14 hs3a=-2.47237e-07 hs3b=1.2586583e-06 hs3c=-2.7894923e-06 ts3a=2.1193427e-06 ts3b=7.0644756e-07 ts3c=2.3548252e-07 ispec=0.0013735857 vt0=0.58935235 nslope=1.360533 sigma=0.0033207965 a0=1.1119739 a1=0.71346823 mknee=2.1263462 lambda=0.0043610875 cgs0=8.992195e-12 cgs1=8.1459687e-12 cgd0=1.6215619e-12 cgd1=2.1167724e-13 icap=0.0022154366 cdb=7.1180215e-12 r1=40148.658 r2=1784.9414 w3=0.019936975 rtop=19782.225 rbot=9891.0732 ctop=1.1991434e-12 cbot=2.431238e-12 cpo=2.8629275e-14 nwhite=4.4118921e-15 nflicker=1.5553478e-11
--
.model kaudro_3p3v_30ma kaudro iload=0.03 vfit=3.3 vg0=2.38868 gm1=1.4446529e-05 tau1=4.573885e-08 itail=3e-06 ro1=27209779 c1=7.2096886e-13 cin1=1.7759605e-13 cm=6.2319854e-11 gm2=8.1114101e-05 ro2=52290.611 c2=5.2685262e-13 gm3=0.0038247784 i3=0.00046213218 g0=-9.7797023e-07 cg0=2.3719627e-12 gs1=1.0547438e-10 cs1=1.1782985e-14 hs1a=8.1060115e-10 hs1b=-4.8202258e-07 hs1c=1.592085e-06 ts1a=0.00033853071 ts1b=1.5998626e-07 ts1c=5.3328753e-08 gs2=2.3014569e-08 cs2=2.6676315e-14 hs2a=1.1849651e-09 hs2b=-8.777481e-08 hs2c=3.7391408e-06 ts2a=0.00018505347 ts2b=1.0969497e-06 ts2c=1.0617836e-07 gs3=-2.3735936e-06 cs3=2.2838235e-12 hs3a=-2.7332665e-05 hs3b=4.2125781e-05 hs3c=-7.1060412e-05 ts3a=4.3391115e-07 ts3b=1.4323945e-07 ts3c=4.7746483e-08 ispec=0.0013735857 vt0=0.58935235 nslope=1.360533 sigma=0.0033207965 a0=1.1119739 a1=0.71346823 mknee=2.1263462 lambda=0.0043610875 cgs0=8.992195e-12 cgs1=8.1459687e-12 cgd0=1.6215619e-12 cgd1=2.1167724e-13 icap=0.0022154366 cdb=7.1180215e-12 r1=40148.658 r2=1784.9414 w3=0.019936975 rtop=19782.225 rbot=9891.0732 ctop=1.1991434e-12 cbot=2.431238e-12 cpo=2.8629275e-14 nwhite=4.4118921e-15 nflicker=1.5553478e-11
