* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* references, each from a buffer of about 100 ohm with 1 pF of local decoupling
vvcm vcm_buf 0 1.0
rvcm vcm_buf vcm 100 noisy=0
cvcm vcm 0 1p
vvref vref_buf 0 2.35
rvref vref_buf vref 100 noisy=0
cvref vref 0 1p
vvknl vknl_buf 0 1.35
rvknl vknl_buf vknl 100 noisy=0
cvknl vknl 0 1p
vvknh vknh_buf 0 1.55
rvknh vknh_buf vknh 100 noisy=0
cvknh vknh 0 1p

* bias currents, drawn from the supply so that they count in its current
iiba vdd iba 1u
iibc vdd ibc 1u
