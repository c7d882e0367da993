// Parasitic nets

/// Direction of a pin as SPEF gives it in `*CONN`.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Bidirectional,
}

/// One `*CONN` entry: an instance pin (`*I`) or a port (`*P`).
#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub name: String,
    pub node: usize,
    pub direction: Direction,
    pub port: bool,
    /// Cell type from `*D`
    pub cell: Option<String>,
    /// Load from `*L`, in farads
    pub load: Option<f64>,
    /// Line of the entry in its file
    pub line: usize,
}

impl Pin {
    /// Whether the pin drives the net: an output of an instance, or an input port of the design.
    pub fn drives(&self) -> bool {
        matches!(
            (self.port, self.direction),
            (false, Direction::Output) | (true, Direction::Input)
        )
    }

    /// Pin name after the instance and delimiter, such as `A` of `s1:A`.
    pub fn pin_name(&self, delimiter: char) -> &str {
        match self.name.rsplit_once(delimiter) {
            Some((_, pin)) if !self.port => pin,
            _ => &self.name,
        }
    }
}

/// One `*RES` entry.
#[derive(Clone, Debug, PartialEq)]
pub struct Resistor {
    pub id: String,
    pub a: usize,
    pub b: usize,
    pub ohms: f64,
    pub line: usize,
}

/// One `*CAP` entry, grounded at `node`; a coupling capacitor keeps the other net's node name.
#[derive(Clone, Debug, PartialEq)]
pub struct Capacitor {
    pub id: String,
    pub node: usize,
    pub farads: f64,
    pub coupled_to: Option<String>,
    pub line: usize,
}

/// An RC net as read: node names, grounded wire capacitance, resistors and pins.
#[derive(Clone, Debug, PartialEq)]
pub struct Net {
    pub name: String,
    /// Line of the `*D_NET` statement
    pub line: usize,
    /// Total capacitance that the `*D_NET` statement gives, in farads
    pub total: f64,
    pub nodes: Vec<String>,
    /// Wire capacitance to ground at each node, in farads, with coupling capacitors grounded
    pub cap: Vec<f64>,
    pub resistors: Vec<Resistor>,
    pub capacitors: Vec<Capacitor>,
    pub pins: Vec<Pin>,
    /// Index into `pins` of the one pin that drives the net
    pub driver: usize,
}

/// Kind of a node in reports.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum NodeKind {
    Driver,
    Sink,
    Internal,
}

impl NodeKind {
    pub fn label(self) -> &'static str {
        match self {
            NodeKind::Driver => "driver",
            NodeKind::Sink => "sink",
            NodeKind::Internal => "internal",
        }
    }
}

impl Net {
    /// Coupling capacitors that were grounded.
    pub fn coupling(&self) -> usize {
        self.capacitors
            .iter()
            .filter(|c| c.coupled_to.is_some())
            .count()
    }

    pub fn driver_node(&self) -> usize {
        self.pins[self.driver].node
    }

    pub fn node_kind(&self, node: usize) -> NodeKind {
        if node == self.driver_node() {
            return NodeKind::Driver;
        }
        if self.pins.iter().any(|pin| pin.node == node) {
            NodeKind::Sink
        } else {
            NodeKind::Internal
        }
    }

    /// Pins other than the driver.
    pub fn sinks(&self) -> impl Iterator<Item = &Pin> {
        let driver = self.driver;
        self.pins
            .iter()
            .enumerate()
            .filter(move |(index, _)| *index != driver)
            .map(|(_, pin)| pin)
    }

    /// A tree has one resistor fewer than nodes once every node is connected.
    pub fn is_tree(&self) -> bool {
        self.resistors.len() + 1 == self.nodes.len()
    }

    /// The RC network that the moment engines take, with each sink's pin load added to its node.
    pub fn network(&self, loads: &[f64]) -> Network {
        let mut cap = self.cap.clone();
        for (node, load) in loads.iter().enumerate() {
            cap[node] += load;
        }
        Network {
            root: self.driver_node(),
            cap,
            resistors: self.resistors.iter().map(|r| (r.a, r.b, r.ohms)).collect(),
            names: Names {
                nodes: self.nodes.clone(),
                resistors: self.resistors.iter().map(|r| r.id.clone()).collect(),
            },
        }
    }
}

/// A grounded RC network driven at `root`, in SI units.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Network {
    pub root: usize,
    /// Total capacitance to ground at each node
    pub cap: Vec<f64>,
    /// Resistors as (node, node, ohms)
    pub resistors: Vec<(usize, usize, f64)>,
    /// SPEF names for messages; empty in a network built by hand
    pub names: Names,
}

/// SPEF node names and `*RES` ids of a network, by index.
///
/// Messages name a node or resistor by its index where it has no name, as in a network built
/// by hand or an index out of range.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Names {
    pub nodes: Vec<String>,
    pub resistors: Vec<String>,
}

impl Names {
    /// A node as messages give it: `node s1:A`, or `node 3` without a name.
    pub fn node(&self, index: usize) -> String {
        match self.nodes.get(index) {
            Some(name) => format!("node {name}"),
            None => format!("node {index}"),
        }
    }

    /// A resistor as messages give it: `resistor` and its `*RES` id, or its index without one.
    pub fn resistor(&self, index: usize) -> String {
        match self.resistors.get(index) {
            Some(id) => format!("resistor {id}"),
            None => format!("resistor {index}"),
        }
    }
}

impl Network {
    pub fn node_count(&self) -> usize {
        self.cap.len()
    }

    pub fn is_tree(&self) -> bool {
        self.resistors.len() + 1 == self.cap.len()
    }
}
