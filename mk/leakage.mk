# leakage into VPL at 100 pA, ff_hot (outside CI)

LEAKAGE_DIR := build/leakage

.PHONY: leakage
leakage: netlist
	@mkdir -p $(LEAKAGE_DIR)
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(LEAKAGE_DIR)/
	printf '%s\n' \
	  '.lib cornerMOSlv.lib mos_ff' '.lib cornerMOShv.lib mos_ff' \
	  '.lib cornerCAP.lib cap_bcs' '.lib cornerRES.lib res_bcs' \
	  '.temp 70' '.param vdd=1.32' '.option gmin=1e-15' > $(LEAKAGE_DIR)/corner.spice
	cp char/leakage.sp $(LEAKAGE_DIR)/leakage.sp
	cd $(LEAKAGE_DIR) && $(NGSPICE) -b leakage.sp 2>&1 | tee leakage.log | grep -E '^(q1|q5|v1_minus)'
