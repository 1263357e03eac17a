pub mod compiler;
pub mod description;
pub mod device;
pub mod geom;
pub mod layout;
pub mod primitive;
pub mod sizing;
pub mod tech;
