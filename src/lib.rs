//! OLVA wire-delay calculator

pub mod char;
pub mod kit;
pub mod liberty;
pub mod pending;
