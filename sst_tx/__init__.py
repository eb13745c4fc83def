"""sst_tx: simulation and measurement code of the 2.5 Gb/s SST transmitter."""
