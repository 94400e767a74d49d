# model/model.mk: the C++ model (included by the top Makefile).
#   make model   build/model/jiroa_model (command-line tool), build/model/libjiroa_model.a (the model and
#                its DPI layer, for the logic's Verilator bench) and build/model/test_model (unit tests)
# g++, C++17, -O2; no machine-specific -march flag. JIROA_ROOT lets the model find channel/pkg_channel.spice from
# any working folder (JIROA_CHANNEL overrides it at run time).
MODEL_CXX      ?= g++
MODEL_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -fPIC -DJIROA_ROOT='"$(CURDIR)"'
MODEL_LIBSRC   := params netlist fft channel blocks bus bathtub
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
