//! OLVA wire-delay calculator

pub mod cases;
pub mod char;
pub mod driver;
pub mod gamma;
pub mod grid;
pub mod hgamma;
pub mod kit;
pub mod liberty;
pub mod moments;
pub mod net;
pub mod pending;
pub mod prove;
pub mod rc_spice;
pub mod region;
pub mod report;
pub mod spef;
pub mod tables;
pub mod timing;
pub mod transient;
pub mod units;
pub mod validity;
