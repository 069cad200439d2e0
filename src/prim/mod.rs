pub mod mim;
pub mod mirror;
pub mod mos;
pub mod pair;
pub mod ring;
