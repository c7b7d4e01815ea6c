"""The characteriser: ngspice runs on the extracted cells, and the Liberty and Verilog views
written from them."""
