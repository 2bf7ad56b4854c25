// Torab: SKY130 layout primitives and the ACBC amplifier

pub mod analysis;
pub mod benches;
pub mod build;
pub mod cells;
pub mod geometry;
pub mod hierarchy;
pub mod junctions;
pub mod pdk;
pub mod sizing;
pub mod thick_oxide;
pub mod views;
