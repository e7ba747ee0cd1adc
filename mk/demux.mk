# Demux: the lane at tt with the demux of the tree against a copy run at another commit.
DEMUX_OLD ?= build/sim/lane_tt_old/spec/lane/tt
DEMUX_NEW ?= build/sim/lane_tt_new/spec/lane/tt

demux-compare: ## compare two lane runs at tt (DEMUX_OLD, DEMUX_NEW run folders): decisions, eyes, CPU, slicer hold
	$(PY) scripts/lane_compare.py $(DEMUX_OLD) $(DEMUX_NEW) --label-old "old demux (21 dff)" \
	  --label-new "new demux (35 dlat)" --plot docs/plots/slicer_q_while_keeper_holds_vs_time_tt.png

.PHONY: demux-compare
