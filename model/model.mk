# model/model.mk: the C++ model (included by the top Makefile).
#   make model   build/model/jiroa_model (command-line tool), build/model/libjiroa_model.a (the model and
#                its DPI layer, for the logic's Verilator bench) and build/model/test_model (unit tests)
# g++, C++17, -O2; no machine-specific -march flag. JIROA_ROOT lets the model find channel/pkg_channel.spice from
# any working folder (JIROA_CHANNEL overrides it at run time).
MODEL_CXX      ?= g++
MODEL_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -fPIC -DJIROA_ROOT='"$(CURDIR)"'
MODEL_LIBSRC   := params netlist fft channel blocks bus bathtub supply supply_bus
MODEL_HDR      := $(wildcard model/src/*.hpp) model/dpi/jiroa_dpi.h
MODEL_OBJ      := $(patsubst %,build/model/obj/%.o,$(MODEL_LIBSRC)) build/model/obj/jiroa_dpi.o
MODEL_LIB      := build/model/libjiroa_model.a

.PHONY: model
model: build/model/jiroa_model $(MODEL_LIB) build/model/test_model

build/model/obj/%.o: model/src/%.cpp $(MODEL_HDR)
	@mkdir -p build/model/obj
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -Imodel/src -c $< -o $@

build/model/obj/jiroa_dpi.o: model/dpi/jiroa_dpi.cpp $(MODEL_HDR)
	@mkdir -p build/model/obj
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -Imodel/src -Imodel/dpi -c $< -o $@

$(MODEL_LIB): $(MODEL_OBJ)
	rm -f $@
	ar rcs $@ $^

build/model/jiroa_model: model/src/cli.cpp $(MODEL_LIB) $(MODEL_HDR)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -Imodel/src $< $(MODEL_LIB) -o $@

build/model/test_model: tests/model/test_model.cpp $(MODEL_LIB) $(MODEL_HDR)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -Imodel/src -Imodel/dpi $< $(MODEL_LIB) -o $@

# ---- the IBIS-AMI libraries (model/ami/README.md): make ami
#   build/model/ami/jiroa_tx.so and jiroa_rx.so (thin extern "C" layers over Driver, RxFrontEnd and
#   Slicer), beside copies of model/ami/jiroa.ibs, the .ami files and the [AMI Test Configuration]
#   data, so that the folder is the model kit a package team loads (the .ibs names its files bare).
#   The kit also holds ibis_channel.py, the simulator's part of its recipe (the channel's impulse from
#   a Touchstone file and the .ibs buffers, model/ami/README.md).
#   Only AMI_Init, AMI_GetWave and AMI_Close are exported; libstdc++ is linked in so the kit needs
#   nothing of this machine's compiler. No import newer than GLIBC_2.28 (tests/test_ami.py reads
#   objdump -T): ami_compat.o binds the newer ones to older versions, and libgcc is linked dynamically
#   (no -static-libgcc: the static unwinder imports _dl_find_object@GLIBC_2.35; libgcc_s.so.1 is the
#   host's own, with old GCC_* versions). -fno-builtin for ami_compat.cpp: it defines exp itself.
AMI_DIR   := build/model/ami
AMI_SO    := $(AMI_DIR)/jiroa_tx.so $(AMI_DIR)/jiroa_rx.so
AMI_DATA  := $(wildcard model/ami/*.ami model/ami/*.ibs model/ami/testcfg/*) model/ami/ibis_channel.py
AMI_COPY  := $(patsubst model/ami/%,$(AMI_DIR)/%,$(AMI_DATA))
# (the compat object sits beside the model's objects: build/model/ami/ is the kit)
AMI_COMPAT := build/model/obj/ami_compat.o

.PHONY: ami
ami: $(AMI_SO) $(AMI_COPY)

$(AMI_COMPAT): model/ami/ami_compat.cpp
	@mkdir -p $(dir $@)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -fno-builtin -fvisibility=hidden -c $< -o $@

$(AMI_DIR)/jiroa_%.so: model/ami/jiroa_%.cpp model/ami/ami_common.hpp model/ami/exports.map $(AMI_COMPAT) $(MODEL_LIB) $(MODEL_HDR)
	@mkdir -p $(AMI_DIR)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -shared -fvisibility=hidden -Imodel/src -Imodel/ami $< $(AMI_COMPAT) $(MODEL_LIB) \
	  -Wl,--exclude-libs,ALL -Wl,--version-script=model/ami/exports.map -static-libstdc++ \
	  -Wl,--no-undefined -o $@

$(AMI_DIR)/%: model/ami/%
	@mkdir -p $(dir $@)
	cp $< $@

# ---- the package channel as a Touchstone file (channel/gen_touchstone.py; the kit's recipe starts from it)
.PHONY: touchstone
touchstone: build/channel/pkg_channel.s8p
build/channel/pkg_channel.s8p: channel/gen_touchstone.py channel/pkg_channel.spice
	$(PYTHON) channel/gen_touchstone.py --out $@
