"""farpel lane: measurement, model and bench support code."""
