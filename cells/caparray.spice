* unit 8.1u square, about 100 fF with its edge term
.subckt caparray INN CSB CFA CFB KAS KAO KBS KBO VSS

* sampling capacitor, 8 units
xcs1 INN CSB cap_cmim w=8.1u l=8.1u
xcs2 INN CSB cap_cmim w=8.1u l=8.1u
xcs3 INN CSB cap_cmim w=8.1u l=8.1u
xcs4 INN CSB cap_cmim w=8.1u l=8.1u
xcs5 INN CSB cap_cmim w=8.1u l=8.1u
xcs6 INN CSB cap_cmim w=8.1u l=8.1u
xcs7 INN CSB cap_cmim w=8.1u l=8.1u
xcs8 INN CSB cap_cmim w=8.1u l=8.1u

* feedback, 2 units always and 2 more in range H
xcfa1 INN CFA cap_cmim w=8.1u l=8.1u
xcfa2 INN CFA cap_cmim w=8.1u l=8.1u
xcfb1 INN CFB cap_cmim w=8.1u l=8.1u
xcfb2 INN CFB cap_cmim w=8.1u l=8.1u

* knee, 6 units always and 6 more in range H
xcka1 KAS KAO cap_cmim w=8.1u l=8.1u
xcka2 KAS KAO cap_cmim w=8.1u l=8.1u
xcka3 KAS KAO cap_cmim w=8.1u l=8.1u
xcka4 KAS KAO cap_cmim w=8.1u l=8.1u
xcka5 KAS KAO cap_cmim w=8.1u l=8.1u
xcka6 KAS KAO cap_cmim w=8.1u l=8.1u
xckb1 KBS KBO cap_cmim w=8.1u l=8.1u
xckb2 KBS KBO cap_cmim w=8.1u l=8.1u
xckb3 KBS KBO cap_cmim w=8.1u l=8.1u
xckb4 KBS KBO cap_cmim w=8.1u l=8.1u
xckb5 KBS KBO cap_cmim w=8.1u l=8.1u
xckb6 KBS KBO cap_cmim w=8.1u l=8.1u

* dummy ring, both plates grounded
xdum1 VSS VSS cap_cmim w=8.1u l=8.1u
xdum2 VSS VSS cap_cmim w=8.1u l=8.1u
xdum3 VSS VSS cap_cmim w=8.1u l=8.1u
xdum4 VSS VSS cap_cmim w=8.1u l=8.1u
xdum5 VSS VSS cap_cmim w=8.1u l=8.1u
xdum6 VSS VSS cap_cmim w=8.1u l=8.1u
xdum7 VSS VSS cap_cmim w=8.1u l=8.1u
xdum8 VSS VSS cap_cmim w=8.1u l=8.1u
xdum9 VSS VSS cap_cmim w=8.1u l=8.1u
xdum10 VSS VSS cap_cmim w=8.1u l=8.1u
xdum11 VSS VSS cap_cmim w=8.1u l=8.1u
xdum12 VSS VSS cap_cmim w=8.1u l=8.1u
xdum13 VSS VSS cap_cmim w=8.1u l=8.1u
xdum14 VSS VSS cap_cmim w=8.1u l=8.1u
xdum15 VSS VSS cap_cmim w=8.1u l=8.1u
xdum16 VSS VSS cap_cmim w=8.1u l=8.1u
xdum17 VSS VSS cap_cmim w=8.1u l=8.1u
xdum18 VSS VSS cap_cmim w=8.1u l=8.1u
xdum19 VSS VSS cap_cmim w=8.1u l=8.1u
xdum20 VSS VSS cap_cmim w=8.1u l=8.1u
xdum21 VSS VSS cap_cmim w=8.1u l=8.1u
xdum22 VSS VSS cap_cmim w=8.1u l=8.1u
xdum23 VSS VSS cap_cmim w=8.1u l=8.1u
xdum24 VSS VSS cap_cmim w=8.1u l=8.1u
.ends caparray
