# Trim logic build

LOGIC_DIR := build/logic
LOGIC_SOURCES := rtl/trim_sar_cosim.v rtl/trim_sar.sv
LOGIC_LIBRARY := $(LOGIC_DIR)/trim_sar_cosim.so
LOGIC_LIBRARY_Q := $(LOGIC_DIR)/trim_sar_cosim_q.so

logic: $(LOGIC_LIBRARY) $(LOGIC_LIBRARY_Q)

# Build the d_cosim library with ngspice's vlnggen. The script reports a
# failed Verilator run only on its console and quits with status 0, so the
# rule removes the old library first and then tests that a new one exists.
$(LOGIC_LIBRARY): $(LOGIC_SOURCES) rtl/logic.mk
	rm -rf $(LOGIC_DIR)/trim_sar_cosim_obj_dir $(LOGIC_LIBRARY)
	mkdir -p $(LOGIC_DIR)
	echo "set num_threads=1" > $(LOGIC_DIR)/.spiceinit
	cd $(LOGIC_DIR) && ngspice vlnggen -- -Wall --top-module trim_sar_cosim \
	    $(addprefix $(CURDIR)/,$(LOGIC_SOURCES)) < /dev/null > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	@test -f $(LOGIC_LIBRARY) || { cat $(LOGIC_DIR)/vlnggen.log; echo "vlnggen built no $(LOGIC_LIBRARY)"; exit 1; }
	@echo "built $(LOGIC_LIBRARY)"

# Give the I/Q pair's second search a library file of its own. The vlnggen
# shim keeps its last outputs in one static table per loaded file, so two
# instances of one file drop each other's output events.
$(LOGIC_LIBRARY_Q): $(LOGIC_LIBRARY)
	cp $< $@
