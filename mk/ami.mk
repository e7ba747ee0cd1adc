# The IBIS-AMI library (ami/): the C++ lane model and the Verilated logic (rtl/, top notar_core)
# in one shared object, build/ami/libnotar_ami.so, exporting AMI_Init, AMI_GetWave, AMI_Close only.
AMI_DIR := build/ami
AMI_VOBJ := $(AMI_DIR)/vobj
AMI_CXX ?= g++
AMI_CXXFLAGS ?= -std=c++17 -O2 -fPIC -fvisibility=hidden
AMI_VROOT = $(shell verilator --getenv VERILATOR_ROOT)
AMI_RTL := $(sort $(wildcard rtl/*.sv))

ami: $(AMI_DIR)/libnotar_ami.so $(AMI_DIR)/notar_rx.ibs $(AMI_DIR)/notar_rx.ami ## build the IBIS-AMI model in build/ami/: libnotar_ami.so (model + Verilated logic), notar_rx.ibs, notar_rx.ami

# the IBIS file and the parameter file beside the library that they name
$(AMI_DIR)/notar_rx.%: ami/notar_rx.%
	@mkdir -p $(AMI_DIR)
	cp $< $@

# notar_core through Verilator (C++ only), its objects and the Verilator runtime built with -fPIC
$(AMI_VOBJ)/.built: $(AMI_RTL) mk/ami.mk
	rm -rf $(AMI_VOBJ)
	verilator --cc -O2 --public-flat-rw --top-module notar_core -Mdir $(AMI_VOBJ) $(AMI_RTL)
	$(MAKE) --no-print-directory -C $(AMI_VOBJ) -f Vnotar_core.mk Vnotar_core__ALL.a libverilated.a \
	  CXX=$(AMI_CXX) CXXFLAGS="-fPIC -fvisibility=hidden" OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2 VM_PARALLEL_BUILDS=0
	touch $@

# the typical corner's parameter file, compiled in as a raw string
$(AMI_DIR)/params_tt.inc: model/params_tt.txt
	@mkdir -p $(AMI_DIR)
	{ echo 'R"NOTAR_PARAMS('; cat $<; echo ')NOTAR_PARAMS"'; } > $@

$(AMI_DIR)/libnotar_ami.so: ami/notar_ami.cpp ami/notar_ami.map model/notar_model.cpp model/notar_model.h \
    $(AMI_DIR)/params_tt.inc $(AMI_VOBJ)/.built
	$(AMI_CXX) $(AMI_CXXFLAGS) -shared -o $@ -I$(AMI_DIR) -I$(AMI_VOBJ) -Imodel \
	  -I$(AMI_VROOT)/include -I$(AMI_VROOT)/include/vltstd \
	  ami/notar_ami.cpp model/notar_model.cpp $(AMI_VOBJ)/Vnotar_core__ALL.a $(AMI_VOBJ)/libverilated.a \
	  -Wl,--version-script=ami/notar_ami.map -Wl,--no-undefined -pthread -latomic

.PHONY: ami

# `make build` (everything generated from source) builds the AMI model too
build: ami
