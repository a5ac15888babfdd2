"""jolt-tempo measurement, trim search and model fitting."""
