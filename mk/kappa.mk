# subthreshold kappa of Q1, Q3, Q4 and Q5 at typical (outside CI)

KAPPA_DIR := build/kappa

.PHONY: kappa
kappa:
	@mkdir -p $(KAPPA_DIR)
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(KAPPA_DIR)/
	cp char/kappa.sp $(KAPPA_DIR)/kappa.sp
	cd $(KAPPA_DIR) && PDK=$(PDK) $(NGSPICE) -b kappa.sp > kappa.log 2>&1 || { tail -20 kappa.log >&2; exit 1; }
	$(TCLSH) scripts/kappa.tcl $(KAPPA_DIR) | tee $(KAPPA_DIR)/kappa_table.txt
