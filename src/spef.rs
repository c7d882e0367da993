// SPEF reader
