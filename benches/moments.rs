// Moment engine throughput

fn main() {}
