Test inputs of tests/test_flow_figures.py, written by hand in the form of the stock flow's
logs and reports (the lines that flow/figures.py reads, with a few lines around them):
route_*.log and drc_*.rpt as the detailed router writes them, sta_*.log as flow/sta.tcl's log,
sta_*.sdc as OpenSTA's write_sdc. Figures they give: see the tests.
