"""ugvale low-voltage cells and telemetry macros for IHP SG13G2."""
