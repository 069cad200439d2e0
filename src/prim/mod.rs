pub mod mos;
pub mod ring;
