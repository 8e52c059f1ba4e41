"""convclock: loop model, bench runner and measurements."""
