"""usable-droop: supply-indexed characterisation of sky130_fd_sc_hd lpflow cells with ngspice.

Data flows one way: kit -> decks -> runs -> raw -> measurement -> tables -> writers -> checks -> study.
"""
__version__ = "0.1.0"
