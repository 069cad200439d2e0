/// Manufacturing grid in nanometres.
pub const GRID: i64 = 5;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Point {
    pub x: i64,
    pub y: i64,
}

impl Point {
    pub fn new(x: i64, y: i64) -> Point {
        Point { x, y }
    }
}

/// An axis-aligned rectangle in integer nanometres, with x0 <= x1 and y0 <= y1.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    pub fn is_empty(&self) -> bool {
        self.x1 <= self.x0 || self.y1 <= self.y0
    }

    pub fn centre(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn translate(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn grow(&self, margin: i64) -> Rect {
        self.grow_xy(margin, margin)
    }

    pub fn grow_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    /// The smallest rectangle holding both.
    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let r = Rect {
            x0: self.x0.max(other.x0),
            y0: self.y0.max(other.y0),
            x1: self.x1.min(other.x1),
            y1: self.y1.min(other.y1),
        };
        if r.is_empty() {
            None
        } else {
            Some(r)
        }
    }

    /// True where the two share area or an edge.
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1]
            .iter()
            .all(|v| v.rem_euclid(GRID) == 0)
    }

    pub fn transform(&self, t: &Transform) -> Rect {
        let a = t.apply(Point::new(self.x0, self.y0));
        let b = t.apply(Point::new(self.x1, self.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }
}

/// Orientation in the GDS sense: a rotation counter-clockwise, applied after an
/// optional reflection about the x axis.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Orientation {
    R0,
    R90,
    R180,
    R270,
    MX,
    MY,
}

/// An orientation about the origin followed by a translation.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Transform {
    pub orientation: Orientation,
    pub offset: Point,
}

impl Transform {
    pub fn new(orientation: Orientation, dx: i64, dy: i64) -> Transform {
        Transform {
            orientation,
            offset: Point::new(dx, dy),
        }
    }

    pub fn apply(&self, p: Point) -> Point {
        let (x, y) = match self.orientation {
            Orientation::R0 => (p.x, p.y),
            Orientation::R90 => (-p.y, p.x),
            Orientation::R180 => (-p.x, -p.y),
            Orientation::R270 => (p.y, -p.x),
            Orientation::MX => (p.x, -p.y),
            Orientation::MY => (-p.x, p.y),
        };
        Point::new(x + self.offset.x, y + self.offset.y)
    }
}

/// Converts a length in micrometres to nanometres, if it lies on the grid.
pub fn um_to_nm(um: f64) -> Option<i64> {
    if !um.is_finite() {
        return None;
    }
    let nm = (um * 1000.0).round();
    if (um * 1000.0 - nm).abs() > 1e-6 || nm.abs() > 1e12 {
        return None;
    }
    let nm = nm as i64;
    if nm.rem_euclid(GRID) == 0 {
        Some(nm)
    } else {
        None
    }
}

/// Rounds down to the grid.
pub fn snap_down(value: i64) -> i64 {
    value.div_euclid(GRID) * GRID
}

/// Formats nanometres as micrometres with no trailing zeros.
pub fn nm_to_um_string(nm: i64) -> String {
    let sign = if nm < 0 { "-" } else { "" };
    let magnitude = nm.abs();
    let whole = magnitude / 1000;
    let fraction = magnitude % 1000;
    if fraction == 0 {
        format!("{sign}{whole}")
    } else {
        let digits = format!("{fraction:03}");
        format!("{sign}{whole}.{}", digits.trim_end_matches('0'))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rect_orders_corners() {
        let r = Rect::new(10, 20, -5, 0);
        assert_eq!(
            r,
            Rect {
                x0: -5,
                y0: 0,
                x1: 10,
                y1: 20
            }
        );
        assert_eq!(r.width(), 15);
        assert_eq!(r.height(), 20);
        assert_eq!(r.area(), 300);
    }

    #[test]
    fn union_and_intersection() {
        let a = Rect::new(0, 0, 10, 10);
        let b = Rect::new(5, -5, 20, 5);
        assert_eq!(a.union(&b), Rect::new(0, -5, 20, 10));
        assert_eq!(b.union(&a), Rect::new(0, -5, 20, 10));
        assert_eq!(a.intersection(&b), Some(Rect::new(5, 0, 10, 5)));
        assert_eq!(a.intersection(&Rect::new(10, 0, 20, 10)), None);
        assert!(a.touches(&Rect::new(10, 0, 20, 10)));
        assert!(!a.touches(&Rect::new(11, 0, 20, 10)));
    }

    #[test]
    fn grid_check_one_step_each_side() {
        assert!(Rect::new(0, 0, 5, 10).on_grid());
        assert!(Rect::new(-5, -10, 0, 0).on_grid());
        assert!(!Rect::new(0, 0, 4, 10).on_grid());
        assert!(!Rect::new(0, 0, 6, 10).on_grid());
        assert!(!Rect::new(-1, 0, 5, 10).on_grid());
    }

    #[test]
    fn micrometres_to_grid() {
        assert_eq!(um_to_nm(0.42), Some(420));
        assert_eq!(um_to_nm(0.35), Some(350));
        assert_eq!(um_to_nm(2.0), Some(2000));
        assert_eq!(um_to_nm(0.005), Some(5));
        assert_eq!(um_to_nm(0.004), None);
        assert_eq!(um_to_nm(0.4201), None);
        assert_eq!(um_to_nm(f64::NAN), None);
    }

    #[test]
    fn rotation_by_half_turn_and_mirrors() {
        let r = Rect::new(10, 20, 30, 60);
        let half = Transform::new(Orientation::R180, 100, 0);
        assert_eq!(r.transform(&half), Rect::new(70, -60, 90, -20));
        let mx = Transform::new(Orientation::MX, 0, 0);
        assert_eq!(r.transform(&mx), Rect::new(10, -60, 30, -20));
        let my = Transform::new(Orientation::MY, 0, 0);
        assert_eq!(r.transform(&my), Rect::new(-30, 20, -10, 60));
        let quarter = Transform::new(Orientation::R90, 0, 0);
        assert_eq!(r.transform(&quarter), Rect::new(-60, 10, -20, 30));
        let three = Transform::new(Orientation::R270, 0, 0);
        assert_eq!(r.transform(&three), Rect::new(20, -30, 60, -10));
    }

    #[test]
    fn micrometre_strings() {
        assert_eq!(nm_to_um_string(420), "0.42");
        assert_eq!(nm_to_um_string(2000), "2");
        assert_eq!(nm_to_um_string(5), "0.005");
        assert_eq!(nm_to_um_string(-1250), "-1.25");
    }

    #[test]
    fn snapping_goes_down() {
        assert_eq!(snap_down(62), 60);
        assert_eq!(snap_down(65), 65);
        assert_eq!(snap_down(-1), -5);
    }
}
