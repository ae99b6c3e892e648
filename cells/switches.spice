* transmission gates: nmos gate on the phase, pmos gate on its complement
.subckt switches COL CSB INN OUT CFA CFB KAS KAO KBS KBO VREF VKNL VKNH VKN SH AZ TR KEN RNG VDD VSS

* phase complements
xshn shb SH VSS VSS sg13_hv_nmos w=0.6u l=0.45u   ; drives two small gates
xshp shb SH VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xazn azb AZ VSS VSS sg13_hv_nmos w=0.6u l=0.45u   ; drives the whole precharge set
xazp azb AZ VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xtrn trb TR VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xtrp trb TR VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xkenn kenb KEN VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xkenp kenb KEN VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xrngn rngb RNG VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xrngp rngb RNG VDD VDD sg13_hv_pmos w=1.5u l=0.4u

* range gating: trh = TR and RNG, kenh = KEN and RNG, cfbref = AZ or not RNG
xtrhn1 trhb TR trhx VSS sg13_hv_nmos w=1.2u l=0.45u   ; series pair, twice the inverter width
xtrhn2 trhx RNG VSS VSS sg13_hv_nmos w=1.2u l=0.45u
xtrhp1 trhb TR VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xtrhp2 trhb RNG VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xtrhin trh trhb VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xtrhip trh trhb VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xkhn1 kenhb KEN kenhx VSS sg13_hv_nmos w=1.2u l=0.45u
xkhn2 kenhx RNG VSS VSS sg13_hv_nmos w=1.2u l=0.45u
xkhp1 kenhb KEN VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xkhp2 kenhb RNG VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xkhin kenh kenhb VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xkhip kenh kenhb VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xcrn1 cfbref azb crx VSS sg13_hv_nmos w=1.2u l=0.45u
xcrn2 crx RNG VSS VSS sg13_hv_nmos w=1.2u l=0.45u
xcrp1 cfbref azb VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xcrp2 cfbref RNG VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xcrin cfbrefb cfbref VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xcrip cfbrefb cfbref VDD VDD sg13_hv_pmos w=1.5u l=0.4u

* column sample, small to keep the charge left on the floating plate low
xshsn COL SH CSB VSS sg13_hv_nmos w=0.6u l=0.45u
xshsp COL shb CSB VDD sg13_hv_pmos w=1.2u l=0.4u
xshdn CSB shb CSB VSS sg13_hv_nmos w=0.3u l=0.45u   ; half-size dummy takes back the channel charge
xshdp CSB SH CSB VDD sg13_hv_pmos w=0.6u l=0.4u

* auto-zero, inside the loop. The summing node stays near VCM, so nmos alone conducts, and
* no pmos drain sits on it: at ff_hot a pmos switch there leaks about 4 pA from its well.
xazsn INN AZ OUT VSS sg13_hv_nmos w=1u l=0.45u
xazdn INN azb INN VSS sg13_hv_nmos w=0.5u l=0.45u   ; half-size dummy on the summing node

* feedback capacitor plates
xfarn CFA AZ VREF VSS sg13_hv_nmos w=0.6u l=0.45u
xfarp CFA azb VREF VDD sg13_hv_pmos w=1.2u l=0.4u
xfaon CFA TR OUT VSS sg13_hv_nmos w=1u l=0.45u   ; in the loop, about 3 kohm
xfaop CFA trb OUT VDD sg13_hv_pmos w=2u l=0.4u
xfbrn CFB cfbref VREF VSS sg13_hv_nmos w=0.6u l=0.45u   ; parks the range H unit at VREF in range L
xfbrp CFB cfbrefb VREF VDD sg13_hv_pmos w=1.2u l=0.4u
xfbon CFB trh OUT VSS sg13_hv_nmos w=1u l=0.45u
xfbop CFB trhb OUT VDD sg13_hv_pmos w=2u l=0.4u

* knee capacitor precharge, off the summing node; the summing plates sit near VCM, so
* their switches are nmos alone
xkaon KAS AZ OUT VSS sg13_hv_nmos w=0.6u l=0.45u
xkarn KAO AZ VKN VSS sg13_hv_nmos w=0.6u l=0.45u
xkarp KAO azb VKN VDD sg13_hv_pmos w=1.2u l=0.4u
xkbon KBS AZ OUT VSS sg13_hv_nmos w=0.6u l=0.45u
xkbrn KBO AZ VKN VSS sg13_hv_nmos w=0.6u l=0.45u
xkbrp KBO azb VKN VDD sg13_hv_pmos w=1.2u l=0.4u

* knee capacitor across the amplifier
xkasn KAS KEN INN VSS sg13_hv_nmos w=1u l=0.45u   ; nmos alone on the summing node, as the auto-zero switch
xkasd INN kenb INN VSS sg13_hv_nmos w=0.5u l=0.45u   ; half-size dummy returns the channel charge drawn when the knee joins
xkaan KAO KEN OUT VSS sg13_hv_nmos w=1u l=0.45u
xkaap KAO kenb OUT VDD sg13_hv_pmos w=2u l=0.4u
xkbsn KBS kenh INN VSS sg13_hv_nmos w=1u l=0.45u
xkbsd INN kenhb INN VSS sg13_hv_nmos w=0.5u l=0.45u   ; as xkasd
xkban KBO kenh OUT VSS sg13_hv_nmos w=1u l=0.45u
xkbap KBO kenhb OUT VDD sg13_hv_pmos w=2u l=0.4u

* knee reference select
xvln VKNL rngb VKN VSS sg13_hv_nmos w=0.6u l=0.45u
xvlp VKNL RNG VKN VDD sg13_hv_pmos w=1.2u l=0.4u
xvhn VKNH RNG VKN VSS sg13_hv_nmos w=0.6u l=0.45u
xvhp VKNH rngb VKN VDD sg13_hv_pmos w=1.2u l=0.4u
.ends switches
