# Build of the surface fitter extension

# Find Tcl 8.6 and Eigen 3.4 headers through pkg-config
TCL_CFLAGS := $(shell pkg-config --cflags tcl)
EIGEN_CFLAGS := $(shell pkg-config --cflags eigen3)

OUTPUT_DIR := ../build/ext
WRAP_DIR := ../build/swig

SWIG ?= swig

# Keep -march=native out: gcc 12 miscompiles under it on some hosts
CXXFLAGS := -O2 -fPIC -std=c++17 -Wall -DUSE_TCL_STUBS -I. $(TCL_CFLAGS) $(EIGEN_CFLAGS)
LDFLAGS := -shared
LDLIBS := -ltclstub8.6

LIBRARY := $(OUTPUT_DIR)/libucpadmodfit.so
OBJECTS := $(WRAP_DIR)/surface.o $(WRAP_DIR)/ucpadmod_wrap.o

all: $(LIBRARY)

$(LIBRARY): $(OBJECTS) | $(OUTPUT_DIR)
	$(CXX) $(LDFLAGS) -o $@ $(OBJECTS) $(LDLIBS)

$(WRAP_DIR)/surface.o: surface.cpp surface.hpp | $(WRAP_DIR)
	$(CXX) $(CXXFLAGS) -c -o $@ surface.cpp

$(WRAP_DIR)/ucpadmod_wrap.o: $(WRAP_DIR)/ucpadmod_wrap.cxx surface.hpp | $(WRAP_DIR)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(WRAP_DIR)/ucpadmod_wrap.cxx: ucpadmod.i surface.hpp | $(WRAP_DIR)
	$(SWIG) -c++ -tcl8 -namespace -o $@ ucpadmod.i

$(OUTPUT_DIR) $(WRAP_DIR):
	mkdir -p $@

clean:
	rm -f $(LIBRARY) $(OBJECTS) $(WRAP_DIR)/ucpadmod_wrap.cxx

.PHONY: all clean
