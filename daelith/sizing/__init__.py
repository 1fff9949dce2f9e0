"""Sizing: gm/ID tables from ngspice sweeps (gmid), and the folded-cascode OTA sized to the
integrator's settling budget (ota)."""
