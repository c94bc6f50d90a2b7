"""The characteriser: Liberty from ngspice runs on the netlists that signoff extracts."""
