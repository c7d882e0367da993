// Wire and via elements of a generated net

use super::lef::{Technology, CUTS, ROUTING};

/// Longest pi section of a wire segment (um).
pub const SECTION: f64 = 10.0;

/// Routing level: 0 for li1 up to 3 for met3.
pub type Level = usize;

pub const LI1: Level = 0;
pub const MET1: Level = 1;
pub const MET2: Level = 2;
pub const MET3: Level = 3;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Name {
    Driver,
    /// Sink pin `s<k>:A`, counted from 1
    Sink(usize),
    /// Internal node `<net>:<k>`, counted from 1
    Internal(usize),
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Node {
    pub name: Name,
    pub level: Level,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Shape {
    Wire { length: f64, width: f64 },
    Cut { cuts: u32 },
}

#[derive(Clone, Debug, PartialEq)]
pub struct Resistor {
    pub a: usize,
    pub b: usize,
    pub layer: &'static str,
    pub shape: Shape,
    pub ohms: f64,
}

/// A grounded capacitor standing for `length` um of wire.
#[derive(Clone, Debug, PartialEq)]
pub struct Capacitor {
    pub node: usize,
    pub layer: &'static str,
    pub length: f64,
    pub width: f64,
    pub femtofarads: f64,
}

/// A net under construction, driven from `drv:Y` at node 0.
#[derive(Clone, Debug)]
pub struct Net<'t> {
    pub name: String,
    technology: &'t Technology,
    pub nodes: Vec<Node>,
    pub resistors: Vec<Resistor>,
    pub capacitors: Vec<Capacitor>,
    sinks: usize,
    internal: usize,
}

pub const DRIVER: usize = 0;

/// Pi sections of a segment: one per started 10 um.
pub fn sections(length: f64) -> usize {
    ((length / SECTION).ceil() as usize).max(1)
}

impl<'t> Net<'t> {
    pub fn new(name: &str, technology: &'t Technology) -> Net<'t> {
        Net {
            name: name.to_string(),
            technology,
            nodes: vec![Node {
                name: Name::Driver,
                level: LI1,
            }],
            resistors: Vec::new(),
            capacitors: Vec::new(),
            sinks: 0,
            internal: 0,
        }
    }

    pub fn sink_count(&self) -> usize {
        self.sinks
    }

    pub fn is_tree(&self) -> bool {
        self.resistors.len() + 1 == self.nodes.len()
    }

    pub fn level(&self, node: usize) -> Level {
        self.nodes[node].level
    }

    pub fn adjacent(&self, a: usize, b: usize) -> bool {
        self.resistors
            .iter()
            .any(|r| (r.a == a && r.b == b) || (r.a == b && r.b == a))
    }

    pub fn node(&mut self, level: Level) -> usize {
        self.internal += 1;
        self.nodes.push(Node {
            name: Name::Internal(self.internal),
            level,
        });
        self.nodes.len() - 1
    }

    pub fn sink(&mut self) -> usize {
        self.sinks += 1;
        self.nodes.push(Node {
            name: Name::Sink(self.sinks),
            level: LI1,
        });
        self.nodes.len() - 1
    }

    fn wire_resistor(&mut self, a: usize, b: usize, level: Level, length: f64) {
        let layer = &self.technology.routing[level];
        let width = layer.width;
        self.resistors.push(Resistor {
            a,
            b,
            layer: ROUTING[level],
            shape: Shape::Wire { length, width },
            ohms: layer.ohms(length, width),
        });
    }

    fn wire_capacitor(&mut self, node: usize, level: Level, length: f64) {
        let layer = &self.technology.routing[level];
        let width = layer.width;
        self.capacitors.push(Capacitor {
            node,
            layer: ROUTING[level],
            length,
            width,
            femtofarads: layer.femtofarads(length, width),
        });
    }

    /// One cut between adjacent levels.
    fn cut(&mut self, a: usize, b: usize) {
        let level = self.level(a).min(self.level(b));
        assert_eq!(
            self.level(a).abs_diff(self.level(b)),
            1,
            "cut across one level"
        );
        self.resistors.push(Resistor {
            a,
            b,
            layer: CUTS[level],
            shape: Shape::Cut { cuts: 1 },
            ohms: self.technology.cuts[level].ohms,
        });
    }

    /// Wire of `length` um on the level of `from`, as equal pi sections, ending at `to` or at a
    /// new node; returns the end node.
    pub fn segment(&mut self, from: usize, to: Option<usize>, length: f64) -> usize {
        let count = sections(length);
        self.sections(from, to, length / count as f64, count)
    }

    /// Wire of `count` pi sections of `piece` um each; returns the end node.
    pub fn sections(&mut self, from: usize, to: Option<usize>, piece: f64, count: usize) -> usize {
        let level = self.level(from);
        if let Some(to) = to {
            assert_eq!(self.level(to), level, "segment ends on its own level");
        }
        let mut at = from;
        for index in 0..count {
            let next = match to {
                Some(to) if index + 1 == count => to,
                _ => self.node(level),
            };
            self.wire_resistor(at, next, level, piece);
            self.wire_capacitor(at, level, piece / 2.0);
            self.wire_capacitor(next, level, piece / 2.0);
            at = next;
        }
        at
    }

    /// One resistor for the whole segment with all its capacitance at `to`.
    pub fn l_section(&mut self, from: usize, to: usize, length: f64) {
        let level = self.level(from);
        assert_eq!(self.level(to), level, "section ends on its own level");
        self.wire_resistor(from, to, level, length);
        self.wire_capacitor(to, level, length);
    }

    /// Via stack from `from` to `level`, through new nodes; returns the top node.
    pub fn climb(&mut self, from: usize, level: Level) -> usize {
        let mut at = from;
        while self.level(at) != level {
            let next_level = if self.level(at) < level {
                self.level(at) + 1
            } else {
                self.level(at) - 1
            };
            let next = self.node(next_level);
            self.cut(at, next);
            at = next;
        }
        at
    }

    /// Via stack from `from` that lands on the existing node `to`.
    pub fn join(&mut self, from: usize, to: usize) {
        let target = self.level(to);
        assert_ne!(self.level(from), target, "join needs a level change");
        let step_level = if self.level(from) < target {
            target - 1
        } else {
            target + 1
        };
        let last = self.climb(from, step_level);
        self.cut(last, to);
    }

    /// Wire of `length` on `level` from `from`, climbing to it first; returns the end node.
    pub fn route(&mut self, from: usize, level: Level, length: f64) -> usize {
        let start = self.climb(from, level);
        self.segment(start, None, length)
    }

    /// As `route`, with the wire given as `count` sections of `piece` um.
    pub fn route_sections(&mut self, from: usize, level: Level, piece: f64, count: usize) -> usize {
        let start = self.climb(from, level);
        self.sections(start, None, piece, count)
    }

    /// Wire of `length` on `level` from `from` to the existing node `to`, with via stacks at
    /// both ends as needed.
    pub fn route_to(&mut self, from: usize, to: usize, level: Level, length: f64) {
        let count = sections(length);
        self.route_sections_to(from, to, level, length / count as f64, count);
    }

    /// As `route_to`, with the wire given as `count` sections of `piece` um.
    pub fn route_sections_to(
        &mut self,
        from: usize,
        to: usize,
        level: Level,
        piece: f64,
        count: usize,
    ) {
        let start = self.climb(from, level);
        if self.level(to) == level {
            self.sections(start, Some(to), piece, count);
        } else {
            let end = self.sections(start, None, piece, count);
            self.join(end, to);
        }
    }

    /// Wire of `length` on `level` from `from` down to a new sink pin; returns the pin.
    pub fn route_to_sink(&mut self, from: usize, level: Level, length: f64) -> usize {
        let sink = self.sink();
        self.route_to(from, sink, level, length);
        sink
    }

    /// Via stack from `from` down to a new sink pin; returns the pin.
    pub fn drop_to_sink(&mut self, from: usize) -> usize {
        let sink = self.sink();
        self.join(from, sink);
        sink
    }

    /// Resolved node name, as in the sidecar.
    pub fn node_name(&self, node: usize) -> String {
        match self.nodes[node].name {
            Name::Driver => "drv:Y".to_string(),
            Name::Sink(k) => format!("s{k}:A"),
            Name::Internal(k) => format!("{}:{k}", self.name),
        }
    }

    pub fn total_femtofarads(&self) -> f64 {
        self.capacitors.iter().map(|c| c.femtofarads).sum()
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Kit;

    fn technology() -> Technology {
        Technology::read(&Kit::from_env().expect("kit").tech_lef()).expect("technology LEF")
    }

    #[test]
    fn sections_split_past_ten_micrometres() {
        assert_eq!(sections(2.0), 1);
        assert_eq!(sections(10.0), 1);
        assert_eq!(sections(10.001), 2);
        assert_eq!(sections(20.0), 2);
        assert_eq!(sections(20.001), 3);
        assert_eq!(sections(1000.0), 100);
    }

    #[test]
    fn pi_sections_keep_the_segment_totals() {
        let technology = technology();
        let mut net = Net::new("nokit", &technology);
        let end = net.route(DRIVER, LI1, 25.0);
        assert_eq!(net.resistors.len(), 3);
        assert_eq!(net.capacitors.len(), 6);
        assert_eq!(net.level(end), LI1);

        // 12.8 ohm per square over 25 / 0.17 squares, in three equal sections
        let ohms: f64 = net.resistors.iter().map(|r| r.ohms).sum();
        assert!((ohms - 12.8 * 25.0 / 0.17).abs() < 1e-9, "{ohms}");
        assert!((net.resistors[0].ohms - 12.8 * 25.0 / 3.0 / 0.17).abs() < 1e-9);

        // Half of each section at each of its ends
        let li1 = &technology.routing[LI1];
        let whole = 25.0 * (0.17 * 36.9866e-6 + 2.0 * 40.697e-6) * 1e3;
        assert!((net.total_femtofarads() - whole).abs() < 1e-12);
        assert_eq!(li1.width, 0.17);
        let at_driver: f64 = net
            .capacitors
            .iter()
            .filter(|c| c.node == DRIVER)
            .map(|c| c.femtofarads)
            .sum();
        assert!((at_driver - whole / 6.0).abs() < 1e-12);
        let at_end: f64 = net
            .capacitors
            .iter()
            .filter(|c| c.node == end)
            .map(|c| c.femtofarads)
            .sum();
        assert!((at_end - whole / 6.0).abs() < 1e-12);
    }

    #[test]
    fn via_stack_reaches_the_pin() {
        let technology = technology();
        let mut net = Net::new("nokit", &technology);
        let top = net.route(DRIVER, MET3, 5.0);
        let sink = net.drop_to_sink(top);
        let cuts: Vec<&str> = net
            .resistors
            .iter()
            .filter(|r| matches!(r.shape, Shape::Cut { .. }))
            .map(|r| r.layer)
            .collect();
        assert_eq!(cuts, ["mcon", "via", "via2", "via2", "via", "mcon"]);
        assert_eq!(net.node_name(sink), "s1:A");
        assert!(net.is_tree());
        let ohms: f64 = net
            .resistors
            .iter()
            .filter(|r| matches!(r.shape, Shape::Cut { .. }))
            .map(|r| r.ohms)
            .sum();
        assert!((ohms - 2.0 * (9.3 + 4.5 + 3.41)).abs() < 1e-12);
    }
}
