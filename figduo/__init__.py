"""FIGDUO measurement code: ngspice raw files, tone amplitudes and bench figures."""
