* DAC element weights against the reference, static

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vssa vssa 0 0

* references, with a differential test signal on vrefp and vrefn
Vvrefp vrefpsource 0 0.9 ac 1
Rvrefp vrefpsource vrefp 10
Vvrefn vrefnsource 0 0.2 ac 1 180
Rvrefn vrefnsource vrefn 10
Vvcm vcmsource 0 0.55
Rvcm vcmsource vcm 10
Vvcmi vcmisource 0 0.3
Rvcmi vcmisource vcmi 10

* summing nodes held at vcmi by the ammeters
Vsump sump 0 0.3
Vsumn sumn 0 0.3

* phases held in phi2
Vphi1 phi1 0 0
Vphi1b phi1b 0 {vddd}
Vphi1e phi1e 0 0
Vphi2 phi2 0 {vddd}
Vphi2b phi2b 0 0
Vphi2e phi2e 0 {vddd}

* every element parked until the analyses below set one at up, with its complement
Eup0 up0 0 vddd 0 0
Eup1 up1 0 vddd 0 0
Eup2 up2 0 vddd 0 0
Eup3 up3 0 vddd 0 0
Eup4 up4 0 vddd 0 0
Eup5 up5 0 vddd 0 0
Eup6 up6 0 vddd 0 0
Eup7 up7 0 vddd 0 0
Eup8 up8 0 vddd 0 0
Eup9 up9 0 vddd 0 0
Eup10 up10 0 vddd 0 0
Eup11 up11 0 vddd 0 0
Eup12 up12 0 vddd 0 0
Eup13 up13 0 vddd 0 0
Eup14 up14 0 vddd 0 0
Eup15 up15 0 vddd 0 0
Eup16 up16 0 vddd 0 0
Eup17 up17 0 vddd 0 0
Eupb0 upb0 0 vddd 0 1
Eupb1 upb1 0 vddd 0 1
Eupb2 upb2 0 vddd 0 1
Eupb3 upb3 0 vddd 0 1
Eupb4 upb4 0 vddd 0 1
Eupb5 upb5 0 vddd 0 1
Eupb6 upb6 0 vddd 0 1
Eupb7 upb7 0 vddd 0 1
Eupb8 upb8 0 vddd 0 1
Eupb9 upb9 0 vddd 0 1
Eupb10 upb10 0 vddd 0 1
Eupb11 upb11 0 vddd 0 1
Eupb12 upb12 0 vddd 0 1
Eupb13 upb13 0 vddd 0 1
Eupb14 upb14 0 vddd 0 1
Eupb15 upb15 0 vddd 0 1
Eupb16 upb16 0 vddd 0 1
Eupb17 upb17 0 vddd 0 1
Vparked parked 0 0
Vparkedb parkedb 0 {vddd}

Xdac sump sumn vrefp vrefn vcm vcmi phi1 phi1b phi2 phi2b phi1e phi2e
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15 up16 up17
+ parked parked parked parked parked parked parked parked parked parked parked parked parked parked parked parked parked parked
+ upb0 upb1 upb2 upb3 upb4 upb5 upb6 upb7 upb8 upb9 upb10 upb11 upb12 upb13 upb14 upb15 upb16 upb17
+ parkedb parkedb parkedb parkedb parkedb parkedb parkedb parkedb parkedb parkedb parkedb parkedb parkedb parkedb parkedb parkedb parkedb parkedb
+ vdda vssa dac

.control
* set one element at up at a time and take its charge per volt of reference from the ac current
alter @eup0[gain] = 1
alter @eupb0[gain] = 0
ac lin 1 100k 100k
alter @eup0[gain] = 0
alter @eupb0[gain] = 1
alter @eup1[gain] = 1
alter @eupb1[gain] = 0
ac lin 1 100k 100k
alter @eup1[gain] = 0
alter @eupb1[gain] = 1
alter @eup2[gain] = 1
alter @eupb2[gain] = 0
ac lin 1 100k 100k
alter @eup2[gain] = 0
alter @eupb2[gain] = 1
alter @eup3[gain] = 1
alter @eupb3[gain] = 0
ac lin 1 100k 100k
alter @eup3[gain] = 0
alter @eupb3[gain] = 1
alter @eup4[gain] = 1
alter @eupb4[gain] = 0
ac lin 1 100k 100k
alter @eup4[gain] = 0
alter @eupb4[gain] = 1
alter @eup5[gain] = 1
alter @eupb5[gain] = 0
ac lin 1 100k 100k
alter @eup5[gain] = 0
alter @eupb5[gain] = 1
alter @eup6[gain] = 1
alter @eupb6[gain] = 0
ac lin 1 100k 100k
alter @eup6[gain] = 0
alter @eupb6[gain] = 1
alter @eup7[gain] = 1
alter @eupb7[gain] = 0
ac lin 1 100k 100k
alter @eup7[gain] = 0
alter @eupb7[gain] = 1
alter @eup8[gain] = 1
alter @eupb8[gain] = 0
ac lin 1 100k 100k
alter @eup8[gain] = 0
alter @eupb8[gain] = 1
alter @eup9[gain] = 1
alter @eupb9[gain] = 0
ac lin 1 100k 100k
alter @eup9[gain] = 0
alter @eupb9[gain] = 1
alter @eup10[gain] = 1
alter @eupb10[gain] = 0
ac lin 1 100k 100k
alter @eup10[gain] = 0
alter @eupb10[gain] = 1
alter @eup11[gain] = 1
alter @eupb11[gain] = 0
ac lin 1 100k 100k
alter @eup11[gain] = 0
alter @eupb11[gain] = 1
alter @eup12[gain] = 1
alter @eupb12[gain] = 0
ac lin 1 100k 100k
alter @eup12[gain] = 0
alter @eupb12[gain] = 1
alter @eup13[gain] = 1
alter @eupb13[gain] = 0
ac lin 1 100k 100k
alter @eup13[gain] = 0
alter @eupb13[gain] = 1
alter @eup14[gain] = 1
alter @eupb14[gain] = 0
ac lin 1 100k 100k
alter @eup14[gain] = 0
alter @eupb14[gain] = 1
alter @eup15[gain] = 1
alter @eupb15[gain] = 0
ac lin 1 100k 100k
alter @eup15[gain] = 0
alter @eupb15[gain] = 1
alter @eup16[gain] = 1
alter @eupb16[gain] = 0
ac lin 1 100k 100k
alter @eup16[gain] = 0
alter @eupb16[gain] = 1
alter @eup17[gain] = 1
alter @eupb17[gain] = 0
ac lin 1 100k 100k

* charge per volt of reference from each analysis
let weight0 = imag(ac1.vsump#branch - ac1.vsumn#branch)/(2*pi*100e3)
let weight1 = imag(ac2.vsump#branch - ac2.vsumn#branch)/(2*pi*100e3)
let weight2 = imag(ac3.vsump#branch - ac3.vsumn#branch)/(2*pi*100e3)
let weight3 = imag(ac4.vsump#branch - ac4.vsumn#branch)/(2*pi*100e3)
let weight4 = imag(ac5.vsump#branch - ac5.vsumn#branch)/(2*pi*100e3)
let weight5 = imag(ac6.vsump#branch - ac6.vsumn#branch)/(2*pi*100e3)
let weight6 = imag(ac7.vsump#branch - ac7.vsumn#branch)/(2*pi*100e3)
let weight7 = imag(ac8.vsump#branch - ac8.vsumn#branch)/(2*pi*100e3)
let weight8 = imag(ac9.vsump#branch - ac9.vsumn#branch)/(2*pi*100e3)
let weight9 = imag(ac10.vsump#branch - ac10.vsumn#branch)/(2*pi*100e3)
let weight10 = imag(ac11.vsump#branch - ac11.vsumn#branch)/(2*pi*100e3)
let weight11 = imag(ac12.vsump#branch - ac12.vsumn#branch)/(2*pi*100e3)
let weight12 = imag(ac13.vsump#branch - ac13.vsumn#branch)/(2*pi*100e3)
let weight13 = imag(ac14.vsump#branch - ac14.vsumn#branch)/(2*pi*100e3)
let weight14 = imag(ac15.vsump#branch - ac15.vsumn#branch)/(2*pi*100e3)
let weight15 = imag(ac16.vsump#branch - ac16.vsumn#branch)/(2*pi*100e3)
let weight16 = imag(ac17.vsump#branch - ac17.vsumn#branch)/(2*pi*100e3)
let weight17 = imag(ac18.vsump#branch - ac18.vsumn#branch)/(2*pi*100e3)

* print each element against the reference
let element0_ratio = weight0/weight17
let element1_ratio = weight1/weight17
let element2_ratio = weight2/weight17
let element3_ratio = weight3/weight17
let element4_ratio = weight4/weight17
let element5_ratio = weight5/weight17
let element6_ratio = weight6/weight17
let element7_ratio = weight7/weight17
let element8_ratio = weight8/weight17
let element9_ratio = weight9/weight17
let element10_ratio = weight10/weight17
let element11_ratio = weight11/weight17
let element12_ratio = weight12/weight17
let element13_ratio = weight13/weight17
let element14_ratio = weight14/weight17
let element15_ratio = weight15/weight17
let element16_ratio = weight16/weight17
print element0_ratio element1_ratio element2_ratio element3_ratio element4_ratio element5_ratio element6_ratio element7_ratio element8_ratio
print element9_ratio element10_ratio element11_ratio element12_ratio element13_ratio element14_ratio element15_ratio element16_ratio
let ratios = vector(17)*0
let ratios[0] = element0_ratio
let ratios[1] = element1_ratio
let ratios[2] = element2_ratio
let ratios[3] = element3_ratio
let ratios[4] = element4_ratio
let ratios[5] = element5_ratio
let ratios[6] = element6_ratio
let ratios[7] = element7_ratio
let ratios[8] = element8_ratio
let ratios[9] = element9_ratio
let ratios[10] = element10_ratio
let ratios[11] = element11_ratio
let ratios[12] = element12_ratio
let ratios[13] = element13_ratio
let ratios[14] = element14_ratio
let ratios[15] = element15_ratio
let ratios[16] = element16_ratio
let reference_ff = 1e15*abs(weight17)
print reference_ff

* spread of the 17 elements about their mean
let deviation = ratios - mean(ratios)
let unit_spread_pct = 100*sqrt(mean(deviation*deviation)*17/16)
let unit_mean_error_pct = 100*(mean(ratios) - 1)
print unit_spread_pct unit_mean_error_pct
.endc
.end
