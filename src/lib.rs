//! armorflop library: one module per stage, data flowing one way:
//! sym -> route -> geom -> compact -> layout -> emit; magread -> check for the finished cell.

pub mod check;
pub mod compact;
pub mod emit;
pub mod geom;
pub mod layout;
pub mod magread;
pub mod route;
pub mod rules;
pub mod sym;
