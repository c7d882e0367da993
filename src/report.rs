// Per-node report
