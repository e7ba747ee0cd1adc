# The C++ lane model (model/): library, DPI shared object, command line and its test binary.
MODEL_CXX ?= g++
MODEL_CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -fPIC
MODEL_SRC := model/notar_model.cpp model/notar_model_dpi.cpp
MODEL_HDR := model/notar_model.h model/notar_model_dpi.h
MODEL_OBJ := $(patsubst model/%.cpp,build/model/%.o,$(MODEL_SRC))

model: build/model/libnotar_model.a build/model/libnotar_model.so build/model/notar_model build/model/test_model ## build the C++ lane model (build/model/)

build/model/%.o: model/%.cpp $(MODEL_HDR)
	@mkdir -p build/model
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -c $< -o $@

build/model/libnotar_model.a: $(MODEL_OBJ)
	ar rcs $@ $^

build/model/libnotar_model.so: $(MODEL_OBJ)
	$(MODEL_CXX) -shared -o $@ $^

build/model/notar_model: model/notar_model_cli.cpp build/model/libnotar_model.a
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -o $@ $< build/model/libnotar_model.a

build/model/test_model: model/test_model.cpp build/model/libnotar_model.a
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -o $@ $< build/model/libnotar_model.a

.PHONY: model
