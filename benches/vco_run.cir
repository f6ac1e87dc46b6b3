* the whole VCO from EN, every block as transistors
* The including bench sets band, amp, vctrl and t_en, includes this body, drives TEST_EN at test_en_src and adds
* the tank's noise source.

* supply, bias, enable, control voltage and codes
.include controls.cir
Rtest test_en_src test_en 1k

* the whole circuit, with the tester's loads
Xvco vdd 0 ibias en vctrl b0 b1 b2 b3 b4 a0 a1 a2 a3 test_en ck_out ck_div det vco
Cdet det 0 5p
Cck ck_out 0 20f
Cdiv ck_div 0 20f
