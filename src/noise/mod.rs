pub mod bench;
pub mod fit;
pub mod hand;
pub mod report;
pub mod table;
