pub mod build;
pub mod cell;
pub mod check;
pub mod geom;
pub mod params;
pub mod prim;
pub mod sky130;
