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

# model/params_tt.txt and model/channel_s21.txt (the logic bench's inputs, no_corners): the
# model bench's extraction at tt through signoff, copied. Until the detector block bench is in
# the tree, DETECTOR_FIGURES=tests/cases/detector_figures_test.txt stands in for it (a test
# input, which the file's header then names) through a configuration written under build/.
DETECTOR_FIGURES ?=
MODEL_RUN := build/sim/model_params_tt
# A missed row does not stop the copy; a failed extraction leaves no params.txt to copy.
model-params-tt: model ## regenerate model/params_tt.txt and model/channel_s21.txt from the model bench at tt
	@mkdir -p build/model
	rm -rf $(MODEL_RUN)
	@if [ -n "$(DETECTOR_FIGURES)" ]; then \
	  { echo 'include = "signoff/notar.toml"'; echo 'name = "model_dev"'; echo '[[bench]]'; \
	    echo 'name = "model_dev"'; \
	    echo 'command = "python3 -m notar.bench --mode model --reference-training --detector-figures $(DETECTOR_FIGURES)"'; \
	    echo 'cell = ["rx_pad", "rx_term", "rx_bias", "ctle", "os_short", "thr_dac", "slicer", "dlat", "clk_buf", "band_filter", "rectifier", "integrator", "det_cmp"]'; \
	    echo 'minutes = 30'; } > build/model/model_dev.toml; \
	  signoff sim build/model/model_dev.toml model_dev --corner tt --out $(MODEL_RUN); \
	  r=$(MODEL_RUN)/spec/model_dev/tt; \
	else \
	  signoff sim $(CONFIG) model --corner tt --out $(MODEL_RUN); \
	  r=$(MODEL_RUN)/spec/model/tt; \
	fi; \
	test -f $$r/params.txt && test -f $$r/channel_s21.txt && \
	  cp $$r/params.txt model/params_tt.txt && cp $$r/channel_s21.txt model/channel_s21.txt

.PHONY: model-params-tt

model-margin-scan: model ## the model's margin scan at tt (docs/plots/model_margin_vs_sampling_phase_tt.png, an estimate)
	$(PY) scripts/model_margin_scan.py --params model/params_tt.txt --channel model/channel_s21.txt

.PHONY: model-margin-scan
