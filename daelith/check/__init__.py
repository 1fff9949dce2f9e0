"""The project's own checks: daelith.check.layout reads a cell's GDS and its intent file."""
