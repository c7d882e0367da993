// Moment engines
