// Generated test nets
