// h-gamma fit
