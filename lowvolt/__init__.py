"""lowvolt_datasheet: ASAP7 standard-cell characterisation down into subthreshold."""
