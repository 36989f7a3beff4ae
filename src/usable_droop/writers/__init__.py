"""Writers of the project's models: NLDM Liberty (writers.liberty)."""
