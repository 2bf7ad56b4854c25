// Hand analysis and the design procedure

pub mod complex;
pub mod loopgain;
pub mod loopbench;
pub mod loopreport;
pub mod network;
pub mod ngspice;
pub mod opcompare;
pub mod paper;
pub mod stretch;
pub mod table2;
pub mod gmid;
pub mod amplifier;
pub mod design;
pub mod datasheet;
pub mod optable;
pub mod wiring;
pub mod wiringstudy;
