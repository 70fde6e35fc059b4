//! Reading a `.mag` back and tracing its connectivity, so that `pairs` and `match` judge the layout alone.

use std::collections::BTreeMap;

#[derive(Debug, Clone)]
pub struct Tile {
    pub typ: String,
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

#[derive(Debug, Clone)]
pub struct MagLabel {
    pub typ: String,
    pub x: i64,
    pub y: i64,
    pub text: String,
}

#[derive(Debug, Clone)]
pub struct Mag {
    pub name: String,
    /// coordinates in nm
    pub tiles: Vec<Tile>,
    pub labels: Vec<MagLabel>,
    /// net of each tile (union-find root resolved to a label name where one sits on it)
    pub net: Vec<Option<String>>,
    pub comp: Vec<usize>,
}

const DIFF: &[&str] = &["ndiff", "pdiff", "ndiffc", "pdiffc"];
const POLY: &[&str] = &["poly", "polycont", "nmos", "pmoshvt"];
const LI: &[&str] = &["locali", "viali", "ndiffc", "pdiffc", "polycont"];
const M1: &[&str] = &["metal1", "viali"];

fn touch(a: &Tile, b: &Tile) -> bool {
    // a shared edge of positive length, or an overlap (corner contact does not connect)
    let wx = a.x1.min(b.x1) - a.x0.max(b.x0);
    let wy = a.y1.min(b.y1) - a.y0.max(b.y0);
    (wx > 0 && wy >= 0) || (wy > 0 && wx >= 0)
}

pub fn rect_dist(a: &Tile, b: &Tile) -> f64 {
    let dx = (a.x0.max(b.x0) - a.x1.min(b.x1)).max(0) as f64;
    let dy = (a.y0.max(b.y0) - a.y1.min(b.y1)).max(0) as f64;
    (dx * dx + dy * dy).sqrt()
}

impl Mag {
    pub fn load(path: &str) -> Result<Mag, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: cannot read: {}", path, e))?;
        let name = std::path::Path::new(path).file_stem().and_then(|s| s.to_str()).unwrap_or("").to_string();
        let mut m = Mag { name, tiles: vec![], labels: vec![], net: vec![], comp: vec![] };
        let mut scale = 0i64;
        let mut cur = String::new();
        for (i, line) in text.lines().enumerate() {
            let t: Vec<&str> = line.split_whitespace().collect();
            let e = |msg: &str| format!("{}:{}:1: {}", path, i + 1, msg);
            let num = |s: &str| s.parse::<i64>().map_err(|_| e(&format!("bad number `{}`", s)));
            match t.first().copied() {
                Some("magscale") if t.len() == 3 => {
                    let a = num(t[1])?;
                    let b = num(t[2])?;
                    if a != 1 || b != 2 {
                        return Err(e("only `magscale 1 2` is read"));
                    }
                    scale = 5;
                }
                Some("<<") if t.len() == 3 => cur = t[1].to_string(),
                Some("rect") if t.len() == 5 => {
                    if scale == 0 {
                        return Err(e("`rect` before `magscale 1 2`"));
                    }
                    m.tiles.push(Tile { typ: cur.clone(), x0: num(t[1])? * scale, y0: num(t[2])? * scale, x1: num(t[3])? * scale, y1: num(t[4])? * scale });
                }
                Some("rlabel") | Some("flabel") => {
                    // rlabel TYPE [s] x0 y0 x1 y1 pos TEXT ; flabel TYPE s x0 y0 x1 y1 pos font size rot ox oy TEXT
                    let k = if t.get(2) == Some(&"s") { 3 } else { 2 };
                    if t.len() < k + 6 {
                        return Err(e("short label line"));
                    }
                    let (x0, y0, x1, y1) = (num(t[k])?, num(t[k + 1])?, num(t[k + 2])?, num(t[k + 3])?);
                    m.labels.push(MagLabel { typ: t[1].into(), x: (x0 + x1) * scale / 2, y: (y0 + y1) * scale / 2, text: t.last().unwrap().to_string() });
                }
                _ => {}
            }
        }
        if scale == 0 {
            return Err(format!("{}: not a magscale 1 2 .mag file", path));
        }
        m.trace();
        Ok(m)
    }

    fn trace(&mut self) {
        let n = self.tiles.len();
        let mut uf: Vec<usize> = (0..n).collect();
        fn find(uf: &mut [usize], mut i: usize) -> usize {
            while uf[i] != i {
                uf[i] = uf[uf[i]];
                i = uf[i];
            }
            i
        }
        let groups = [DIFF, POLY, LI, M1];
        for a in 0..n {
            for b in a + 1..n {
                let (ta, tb) = (&self.tiles[a], &self.tiles[b]);
                let same = groups.iter().any(|g| g.contains(&ta.typ.as_str()) && g.contains(&tb.typ.as_str()));
                // viali joins li and met1 only where stacked on the same square; tiles of one plane suffice
                if same && touch(ta, tb) {
                    let (ra, rb) = (find(&mut uf, a), find(&mut uf, b));
                    uf[ra] = rb;
                }
            }
        }
        self.comp = (0..n).map(|i| find(&mut uf, i)).collect();
        let mut names: BTreeMap<usize, String> = BTreeMap::new();
        let want = |lt: &str| -> &[&str] {
            match lt {
                "locali" => LI,
                "metal1" => M1,
                _ => &[],
            }
        };
        for lb in &self.labels {
            let ok = want(&lb.typ);
            if let Some(i) = (0..n).find(|&i| {
                let t = &self.tiles[i];
                ok.contains(&t.typ.as_str()) && t.x0 <= lb.x && lb.x <= t.x1 && t.y0 <= lb.y && lb.y <= t.y1
            }) {
                names.entry(self.comp[i]).or_insert(lb.text.clone());
            }
        }
        self.net = (0..n).map(|i| names.get(&self.comp[i]).cloned()).collect();
    }

    /// Source/drain diffusion tiles of a net.
    pub fn sd_tiles(&self, net: &str) -> Vec<&Tile> {
        // diffusion components are joined to li1 through their contacts, so they carry the net name
        (0..self.tiles.len()).filter(|&i| DIFF.contains(&self.tiles[i].typ.as_str()) && self.net[i].as_deref() == Some(net)).map(|i| &self.tiles[i]).collect()
    }

    pub fn is_diff(t: &str) -> bool {
        DIFF.contains(&t)
    }
}
